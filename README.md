# Haylock

Haylock is the track-and-hold channel of a four-way time-interleaved ADC front end on IHP
SG13G2 (sg13_lv devices, 1.2 V). It samples a 0.5 Vpp differential input at 500 MS/s and
holds each sample for a sub-ADC, which it drives at 150 fF per side plus wire. A
bootstrapped NMOS switch on each side samples onto a cap_cmim capacitor, and an enhanced
PMOS source follower buffers the held voltage. The follower's drain is held one NMOS Vgs
below its output, so the PMOS works at a fixed Vsd. This is the technique that sets the
design apart: against a plain or cascoded follower at the same current and load it has
3.5% more gain and about a third of the input capacitance.

```
 vinp ─50Ω─┬─[bootswitch p]─┬─ sp ─[follower p]─── outp ─┤150 fF + wire
           │                ├ Cs 450 fF, charge dummy (hld)
           └─ ft dummy ──────────┐
 vinn ─50Ω─┬─[bootswitch n]─┬─ sn ─[follower n]─── outn ─┤150 fF + wire
           │                ├ Cs 450 fF, charge dummy (hld)
           └─ ft dummy ──────────┘ (each to the other side's sampling node)
 clk ──[clkgen]── trk trkb hld hldb ── both switches and dummies
 iref ─[bias]── vbp vbn ── both followers
 pd, rst_n ─[pdctl]── clk_en ─[inv]── pd_clk ── clkgen
                    ── bias_en ─[inv]── pd_bias ── bias
                    ── ready
```

The switches, dummies, sampling capacitors and followers form th_core, which is drawn in
Magic and extracted. The clock generator and the bias cell stay schematic, with wire-load
estimates between the cells.

## Results

The channel is signed off by `signoff run signoff/haylock.toml`, which simulates every
channel bench on the extracted th_core (C-only extraction of the Magic layout) with the
clock generator and bias cell as schematics, at tt (1.20 V, 27 C), ss_cold (1.14 V,
-40 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C). The extracted column comes from
the CI run named at the end of this section. The schematic column comes from `signoff sim
signoff/haylock.toml BENCH --schematic` on the same design, with no wire on th_core's
nets. Each column gives the worst corner's figure, with the corner in parentheses. Rows
marked open stand in signoff/pending.

| figure | limit | schematic | extracted core | bench | status |
|---|---|---|---|---|---|
| SFDR at 23.4375 MHz, tt | at least 62 dBc | 76.2 dBc | 72.5 dBc | channel_low | met |
| SFDR at 242.1875 MHz | at least 56 dBc | 68.4 dBc (ss_cold) | 68.1 dBc (ss_cold) | channel_nyq | met |
| SFDR at 242.1875 MHz, stretch | at least 60 dBc | 68.4 dBc (ss_cold) | 68.1 dBc (ss_cold) | channel_nyq | met |
| held-sample gain, 23.4375 MHz, tt | 0.8 to 1.0 | 0.911 | 0.920 | channel_low | met |
| power, clock running, tt | at most 9 mW | 5.26 mW | 5.49 mW | channel_low | met |
| hold settling, mid-hold to sub-ADC point | at most 1 mV | 0.40 mV (ss_hot) | 0.95 mV (ss_hot) | channel_nyq | met |
| hold settling, 8 mismatch samples, tt | at most 1 mV | | 0.31 mV (worst sample) | channel_nyq | met |
| track bandwidth, source to loaded output | at least 1.2 GHz | 1.57 GHz (ss_hot) | 1.37 GHz (ss_hot) | track_bw | met |
| track peaking | at most 1 dB | 0 dB | 0 dB | track_bw | met |
| th_core bandwidth alone | at least 1.2 GHz | | 1.35 GHz (ss_hot) | core_bw | met |
| hold feedthrough at 242.1875 MHz | at most -50 dB | -86.2 dB (ff_hot) | -73.2 dB (ff_hot) | feedthrough | met |
| output noise, 1 MHz to 5 GHz, .noise estimate | at most 400 uVrms | | 209 uVrms (tt, 85 C) | noise | met |
| offset sigma, 20 mismatch samples, stretch | at most 5 mV | | 2.14 mV | offset | met |
| device stress margin, every device | at least 0 mV | -17.2 mV (ss_cold) | 1.9 mV (ss_cold) | channel_nyq | met |
| device stress margin, every device, 1 ps steps | at least 0 mV | -20.9 mV (ss_cold) | 1.5 mV (ss_cold) | channel_stress | met |
| device stress margin, switches, dummies, followers | at least 0 mV | -17.2 mV (ss_cold) | 1.9 mV (ss_cold) | channel_nyq | met |
| device stress margin, through the power-down controller, pd in mid-track and out in mid-hold | at least 0 mV | | 2.3 mV (ss_cold) | powerdown | met |
| device stress margin, switches, dummies, followers, through the power-down controller | at least 0 mV | | 2.3 mV (ss_cold) | powerdown | met |
| model SFDR at 242.1875 MHz against the transistors | within 3 dB | | 2.44 dB (ss_hot) | model | met |
| model SFDR at 23.4375 MHz against the transistors | within 3 dB | | 0.30 dB (ss_cold) | model | met |

The noise, offset, mismatch, power-down, th_core bandwidth and model rows were run on the
extracted core only. On the extracted core the clock reaches the switch through more wire,
so the switch opens later and its Vgs is lower, which is why hold settling and SFDR move
between the two columns. The schematic's stress figure is set by the switch's local
inverter: without the 30 fF of wire that smp carries in the drawn core, trk's fall pulls
smp below ground before it rises (design failure notes). The channel benches simulate the
extraction with parallel fingers merged. That netlist draws each device's width and length
mismatch once for all its fingers, as the schematic does, so the offset sigma reads higher
than on Magic's netlist, where every finger draws its own (doc/failures.rst). Each sample
draws every kit device in turn, so a device added anywhere moves the draws of the ones
after it. The 25 fF MIM on hldb gave the offset bench a new set of 20 draws, which reads
2.14 mV, against 1.63 mV without it and 2.14 mV again with that MIM netlisted from vss to
vss, where it does nothing (offset at tt on the extracted core, on copies of the design).

channel_stress runs the channel of channel_nyq for 16 held samples at full scale with 1 ps
steps, which resolve the peaks of a few picoseconds that the clock edges leave on the
clock generator's nodes and that 5 ps steps pass over. It reads 5.6, 1.5, 5.3 and 4.6 mV
at tt, ss_cold, ss_hot and ff_hot (CI run, extracted core). At ss_cold the worst devices
are trk's loads (Mtbk in the clock generator, gate-source, and Msn in the switch,
gate-drain). The rise of x and zm at the falling clock edge lifts trk to 48 mV over VDD
just before it falls.

SFDR at 242.1875 MHz is 71.2, 68.1, 80.1 and 74.6 dBc at tt, ss_cold, ss_hot and ff_hot on
the extracted core, and at 23.4375 MHz 72.5, 66.0, 66.8 and 82.3 dBc (channel_low at every
corner, a stretch row that gates nothing; the specification's row is at tt). The
model bench measures the sampling instant's curvature at 31.9, 17.2, 4.1 and 24.0 ps/V^2
and splits the third harmonic at 242.1875 MHz into its terms; the datasheet's error
budget gives them.

The power-down rows hold at every corner on the extracted core (powerdown bench): ready
59.0 ns at most after the reset release or pd falling, bias_en at least 51.0 ns ahead of
clk_en, the first held sample after ready within 0.25 mV of the same input phase held 64
samples away in the same run (ss_hot), hld and trk at least 94.7 mV inside 0.9 and 0.1 VDD
while parked (ss_hot), and the first track phase after each wake at least 1.001 of a
running one. At the crossing ss_cold_bcs, run once outside CI, the bench misses its stress
rows by 0.21 mV (doc/crossings.rst), which signoff/pending lists.

The project's own rows hold at every corner, on the leaf schematics: clock gaps of at
least 61.6 ps, and 57.8 ps at ff, -40 C and 1.26 V (clkgen), Mn's least current at 0.78 of
its bias, Mp's gate capacitance at most 144 fF, Mi and Mk headroom of at least 29 mV and
30 mV over the input range (follower), the switch's gate in hold at most 0.54 mV
(bootswitch), and the switch's Vgs late in track at the top of the range at least 0.852
VDD (switch_drive, ff_hot). The switch's own stress margin on its bench, with the leaf
schematic, is -12.25 mV at ss_cold and -0.58 mV at ff_hot, and stands open in
signoff/pending. On the extracted core the noise bench's Vgs error is at most 1.4 mV and its
switch Vgs at least 1.03 V, and the switch Vgs at the sampling instant stays between
0.955 V (ss_hot) and 1.082 V (ff_hot), at least 0.84 VDD. The crossings are in
doc/crossings.rst.

The follower comparison bench (follower_compare) runs the enhanced follower beside a
plain and a cascoded PMOS follower at the same Mi, Mp, load and source. The enhanced one
wins on gain and input capacitance at every corner and loses on HD3 at 242.1875 MHz,
whose row stays open:

| follower at 242.1875 MHz, schematic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain, enhanced / plain / cascoded | 0.968 / 0.933 / 0.918 | 0.958 / 0.926 / 0.913 | 0.962 / 0.930 / 0.915 | 0.970 / 0.936 / 0.912 |
| input capacitance, fF | 14.6 / 49.8 / 55.2 | 14.9 / 49.5 / 54.7 | 15.3 / 48.1 / 53.3 | 14.9 / 50.6 / 57.1 |
| HD3, dBc | -78.3 / -78.7 / -67.9 | -65.4 / -68.7 / -64.8 | -66.6 / -70.0 / -63.8 | -79.5 / -81.6 / -57.9 |
| HD3 with an ideal current source, enhanced / plain, dBc | -95.7 / -88.2 | -121.0 / -90.6 | -90.9 / -89.3 | -83.4 / -84.3 |

The HD3 comparison is open because at 1.14 V Mi works near its knee at the top of the
range, and its output conductance sets both followers' HD3 (design review, R16).

The extracted column and every channel figure in this section come from the CI run of
commit f9ad4fc: `.ci/run` on a fresh clone with an empty HOME and CI=true, which exited
0 with 126 tests passed, haylock SIGNOFF OPEN (only the pending rows missed, its four
planted faults caught) and th_core SIGNOFF PASS, in 25 minutes 7 seconds of wall time
on 8 cores. The commits after it change only documents.

## Clock path

The switch opens on one fast edge, the fall of its gate g, and every other clock edge is
kept soft, so that no device passes VDD + 50 mV. The clock generator makes trk, trkb, hld
and hldb with 10 to 90% edges of 44 to 255 ps, and trk falls in 44 to 78 ps. In each
switch a local inverter (Msp 16 um, Msn 5 um) turns trk's fall into smp, which turns on
g's pull-down (Mgp under the cascode Mgc) and the upper device of the bottom plate's
ground path (Mbg2). g falls from 90 to 10% in 31 to 39 ps (clkgen bench), so the instant
at which it passes the input plus Vt hardly moves with the input. The bottom plate is
grounded through Mbg, whose gate x rises once g has dropped one Vt below the bottom
plate, so the top plate follows g down. The charge dummies turn on with hld, which rises
58 to 111 ps after trk falls (clkgen bench), just after the switch opens.

The falling clock edge reaches the sampling instant 155 ps later at tt, 204 ps at ss_cold,
212 ps at ss_hot and 119 ps at ff_hot (clkgen bench, g through the input plus 0.5 V). In
the clock generator clk gates the bottom device of each NMOS stack, so its 30 ps edge
kicks the rail side. x carries a 75 fF kit MIM, and zm and hldb carry 25 fF ones. x's gap
holder and hldb's pull-up are sized against the kicks that each takes from the other, and
hldb's MIM slows its rise, so that the stack pulls x down before hldb's kick can lift it
past VDD + 50 mV with bcs passives. In power-down, where clk still toggles, 4 um ties
gated by pd hold every stack node at ground.

The clock bench drives pd from a 30 ps source, faster than the kit inverter that drives it
from the controller in the channel. Its stress figure over the clock generator and both
switches, which is printed and has no row, reads 20 to 54 mV past the limit at that pd
edge. The powerdown bench, with the controller and the kit inverter, meets its rows.

## Layout

![th_core layout](doc/th_core_layout.png)

th_core is drawn by layout/th_core.tcl, one Magic script that places the kit's devices and
draws every wire by hand, and `make layout` builds it into build/layout. The two sides
mirror about the vertical centre line. From the bottom: the eight Cs units in one row in
common centroid (P N N P | N P P N) with the boost capacitors outside them, the Mk array
(thirteen units a side, AABBAABBAABBA, dummies at the ends), the switch core with each
bootswitch drawn as one block beside it, Mn in four units a side (ABBA), Mp in two
cross-coupled rows, each group in its own n-well tied to its output, and Mi in two
cross-coupled rows of three. Supply, sampling, output and d trunks run on the centre line,
and the clock tracks cross it once, so both switches see the same length. Each switch
block carries its own sampling-edge inverter beside its gate pull-down, so smp stays inside
the block. The core is 35,939 um2. DRC (the kit's KLayout deck) and LVS (Magic and netgen) are clean in
`signoff run signoff/th_core.toml`, which ends in SIGNOFF PASS.

The table sums every extracted capacitor on each net, to ground and to other nets (the
Magic extraction of the signed-off layout, build/extracted/th_core.spice).

| net | extracted wire, fF |
|---|---|
| sampling node sp / sn | 74.5 / 76.8 |
| output outp / outn | 94.3 / 98.3 |
| follower drain node d, p / n | 126.1 / 128.9 |
| switch gate g | 23.5 |
| sampling edge smp, p / n | 31.1 / 30.6 |
| boost capacitor top / bottom plate | 33.0 / 44.5 |
| trk / trkb / hld | 76.0 / 45.7 / 33.5 |

The schematic's 2 fF estimate of each main switch's and feedthrough dummy's drain-source
fringe compares with 4.33 and 4.32 fF across the main switches and 4.19 and 4.19 fF
across the feedthrough dummies in the extracted netlist. Magic's extraction gives an
n-well no capacitance, so a 40 fF estimate of each Mp well stands beside the extracted
core on each output (spice/haylock.spice and the core_bw bench), listed as a tool item
in signoff/pending.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0.2 V common mode, 0.5 Vpp differential, 50 ohm source on each side |
| clk | in | 500 MS/s sample clock; high tracks, the falling edge samples |
| rst_n | in | reset of the power-down controller, active low, asynchronous; must be held low until the supply is valid |
| pd | in | power-down request, active high, asynchronous; goes through the power-down controller |
| ready | out | high while the channel samples; rises at most 59.0 ns after pd falls or rst_n is released (powerdown bench) |
| iref | in | 100 uA reference current, sunk into the bias cell |
| outp, outn | out | held differential output |
| vdd, vss | supply | 1.14 to 1.26 V, -40 to 85 C |

## Cells

| cell | source | contents |
|---|---|---|
| clkgen | xschem/clkgen.sch | two levels of static gates with soft edges: x = NAND(clk, hldb, pd_n) gives trk through an inverter and trkb through a small pass gate, hld = NOT(trk OR (clk AND pd_n)) gives hldb; clk gates the bottom of each stack; pd parks it in hold and ties its stack nodes |
| bias | xschem/bias.sch | cascoded mirror from iref to vbp and vbn, diodes at 0.85 of a follower unit; pd shuts it off |
| bootswitch | xschem/bootswitch.sch | bootstrapped NMOS switch, 1.4 pF cap_cmim boost capacitor; a local inverter turns trk's soft fall into smp, the one fast edge, which pulls the gate down |
| follower | xschem/follower.sch | Mp with its n-well on its source, six Mi units, Mn, thirteen Mk units |
| th_core | spice/th_core.spice, layout/th_core.tcl | both switches, cross-coupled feedthrough dummies, charge dummies, Cs, both followers |
| haylock | spice/haylock.spice | clkgen, bias and th_core, with pd_clk and pd_bias as separate inputs |
| pdctl | rtl/pdctl.sv | power-down controller, compiled by `make controller` into build/pdctl for the powerdown bench |

The xschem leaves are drawn as schematics, with the supply at the top, the signal path
from left to right and the reason for each size beside its device. `make netlists`
netlists them (xschem in batch mode) into build/netlist, which is not committed.
build/netlist/th_core.spice is assembled by make from th_core and its two children so
that it stands alone as a cell, and it is the schematic that LVS compares the layout
with. Every device carries its junction areas and perimeters, and matched devices (the
Mi and Mk units) are separate instances, so that mismatch and the layout see every unit.
The nets between the cells carry wire-load estimates in haylock.spice.

## Power-down controller

rtl/pdctl.sv sequences power-down and wake-up for the clock generator and the bias cell,
through the two power-down lines of the analog channel: pd_clk on the clock generator and
pd_bias on the bias cell, each driven by a kit inverter (sg13g2_inv_4), because those pins
are active high. The inverters sit beside the controller, and each line carries 20 fF of
wire from its inverter to the channel, as in the powerdown bench. With no wire on pd_clk,
the clock edges pull it below ground far enough that the clock generator's pd input device
exceeds the stress limit at ff_hot. pd goes through a two-flop synchroniser on the rising
clock edge. When pd rises, the state leaves RUN on a rising edge, and clk_en and
ready fall together on the next falling edge, so the clock generator parks in hold. bias_en
falls half a cycle later. When pd falls, bias_en rises and the controller waits WAKE_CYCLES
cycles for the bias lines to settle. clk_en then rises on a falling edge, so the first track phase is a whole one, and
ready rises one cycle later, on the falling edge that ends that phase. A pd pulse during
the wait sends the controller back to power-down, and the wait starts again from zero.

The clock generator's own pd_n must settle within the hold phase in which clk_en moves,
before the next rising edge. clk_en therefore comes straight from a falling-edge register,
and clkgen's pd_n pull-down is 12 um wide. The flow holds clk_en to 0.65 ns after the
falling edge. With clk_en crossing mid-rail at 0.65 ns the powerdown bench parks and
releases cleanly at every corner (the CI run named under Results, extracted core). In copies of the bench
with the logic model's output delay raised by 50 and 100 ps, the park margin reads -35.7 mV
at ss_hot for 0.70 ns and -56.4 mV at ss_cold for 0.75 ns (extracted core).

ready comes from a falling-edge register of its own, loaded with clk_en AND (state is RUN),
so it rises one cycle after clk_en and falls with it. The sub-ADC reads it with the held
sample 0.95 ns after the falling edge, which is 0.05 ns before the next rising edge. We take
the receiver to be a kit flip-flop (sg13g2_dfrbpq_1), which needs about 0.2 ns of setup at
the slow Liberty corner, so the flow holds ready to 0.75 ns after the falling edge. Taken as
the AND of a falling-edge and a rising-edge register, as it first was, ready reached the
port 0.79 ns after the falling edge at that corner and left the receiver no setup time.

rst_n clears every register asynchronously and must be held low until the supply is
valid, because the controller has no other way into a known state. The synchroniser resets
to the power-down value, so a release with pd high starts nothing. The RTL's state uses all
four codes of its two bits, so it has no unused state, and a wake count above
WAKE_CYCLES - 1, which nothing from reset reaches, only counts on through its wrap and
lengthens that wait. Nothing more is claimed or tested for a register upset (the flow's
synthesis also recodes the state one-hot).

| port | direction | function |
|---|---|---|
| clk | in | channel clock, 2 ns; high tracks, the falling edge samples |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down request, active high, asynchronous |
| clk_en | out | high lets the clock generator run, low parks it in hold |
| bias_en | out | high turns the bias cell on |
| ready | out | high while the held samples are valid |

The latencies below count from the first rising clock edge after pd changes, so up to one
more cycle must be added when counting from pd itself. The powerdown bench reads ready at
most 59.0 ns after the reset release or pd falling (the CI run named under Results,
ss_hot, extracted core): the 57 ns below, the 1.2 ns from its reset release to the next rising edge, and
about 0.8 ns of logic delay and output buffer.

| event | cycles | at WAKE_CYCLES = 25 |
|---|---|---|
| pd falls, bias_en rises | 2 | 4 ns |
| pd falls, clk_en rises | WAKE_CYCLES + 2.5 | 55 ns |
| pd falls, ready rises | WAKE_CYCLES + 3.5 | 57 ns |
| pd rises, ready falls | 2.5 | 5 ns |
| pd rises, clk_en falls | 2.5 | 5 ns |
| pd rises, bias_en falls | 3 | 6 ns |

WAKE_CYCLES is 25, twice the slowest bias wake-up of the channel, 24.62 ns at ss_hot,
which the wake bench measures with the clock parked as the time the outputs take to come
within 1 mV of their final values. vbp within 1 mV holds the follower current within
about 1%. The wake bench runs outside CI (`signoff sim benches/crossings.toml wake
--corner CORNER`), on the extracted core:

| corner | vbp, ns | vbn, ns | outputs, ns |
|---|---|---|---|
| tt | 19.96 | 17.80 | 20.71 |
| ss_cold | 21.67 | 19.55 | 22.66 |
| ss_hot | 22.44 | 20.21 | 24.62 |
| ff_hot | 18.50 | 16.35 | |
| ss_cold_bcs | 21.68 | 19.56 | 22.68 |

At ff_hot the held node droops by 0.35 mV in 20 ns, so the outputs do not settle to 1 mV
of a fixed value and only the bias lines are read there.

### Power-down bench

The powerdown bench runs the RTL in Icarus inside ngspice (d_cosim), and the controller's
outputs reach the channel through kit cells, sg13g2_inv_4 on pd_clk and pd_bias and
sg13g2_buf_1 on ready. Every output of the logic model moves 0.6 ns after its clock edge
and ramps in 100 ps, so it crosses mid-rail at the flow's bound on clk_en. The run powers
up in reset with pd high, lowers pd during reset and releases rst_n, samples a
full-scale 242.1875 MHz tone, raises pd in mid-track and lowers it in mid-hold, and wakes
again. It prints the stress margins, the time from the reset release or pd falling to
ready, the bias lead over the clock, the first held sample after each ready against the
same input phase held 64 samples away, the park levels of hld and trk, and the length of
the first track phase after each wake against a running one. It takes about 2.7
core-minutes a corner.

The other channel benches stand for the controller awake, ready high and pd low, so they
tie pd_clk and pd_bias low and start with the channel running.

### Logic bench

The logic bench (`make logic`, bench `logic`) runs two Icarus testbenches from
tests/logic. The first drives the controller beside a cycle-level reference model written
from the controller's intended behaviour, and compares clk_en, bias_en and ready 0.3 ns
after every clock edge. The stimulus (seed 7211) toggles pd 4000 times, at 0.1 to 0.9 ns
into either clock phase, after anything from a fraction of a cycle to 200 cycles, and
pulses rst_n in each state of the model in turn. The model keeps its own wait of 25 cycles,
typed into it, so the first instance checks the RTL's default WAKE_CYCLES against it. The
same stimulus then runs waits of 2, 15, 16, 31 and 32 cycles, on either side of each counter
width step, each passed to both the controller and the model. The second is the reset
test: six sequences in which rst_n starts high and falls after time zero, is released in either clock phase with pd high or low, and pulses
again while the clock runs. Every output is sampled every 0.1 ns from the fall of rst_n,
and each sample that is not 0 or 1 counts as unknown. With pd held high through the
release every output must stay low. `signoff sim signoff/haylock.toml logic` gives
failures = 0 and unknown_outputs = 0.

Two planted faults run the logic bench on a patched copy of the RTL. wake_counter_short
cuts the wake counter by one bit, and wake_cycles_rounded_down sets WAKE_CYCLES to 24.
`signoff sim signoff/haylock.toml logic` on a copy with each patch applied gives failures =
131735 and 2601. With the model taking its wait from the RTL, as it did before, the second
fault gave no mismatch.

### Flow

`make flow` (bench `flow`) takes the controller through the kit's OpenROAD flow
($FLOW_HOME, platform ihp-sg13g2) by flow/run, with flow/config.mk and flow/pdctl.sdc,
into build/flow. It repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners together, with a 5% derate early and late, and reads the slack at each
corner again from the routed database and its extraction (flow/report.tcl). The same
script counts pins over Liberty's slew and capacitance limits, endpoints that no constraint
reaches (check_setup) and antenna violations on the routed wires (check_antennas), and
flow/run fails when any of these lines is missing. A run takes about 1 minute on two
cores.

The output delays are what each receiver needs before the next clock edge. Every output
carries 15 fF, the kit cell beside the controller and a few um of wire.

| output | must settle | reason |
|---|---|---|
| clk_en | within 0.65 ns of the falling edge | clkgen's pd_n must settle before the next rising edge; the powerdown bench parks and releases cleanly at every corner with this, and misses the park at ss_hot with 0.70 ns |
| ready | within 0.75 ns of the falling edge | it is read with the held sample 0.95 ns after the falling edge, by a receiver that needs about 0.2 ns of setup |
| bias_en | within the cycle | the bias lines take tens of ns anyway |

pd and rst_n are asynchronous, so they get a 1 ns bound to every register instead of a
clock relation.

| figure | limit | slow corner | fast corner | status |
|---|---|---|---|---|
| setup slack after routing | at least 0 ns | 0.008 ns | 0.374 ns | met |
| hold slack after routing | at least 0 ns | 0.296 ns | 0.124 ns | met |

| count in the routed design, both corners loaded | limit | value | status |
|---|---|---|---|
| pins over Liberty's slew limit | 0 | 0 | met |
| pins over Liberty's capacitance limit | 0 | 0 | met |
| unconstrained endpoints (check_setup) | 0 | 0 | met |
| antenna violations (check_antennas) | 0 | 0 | met |
| detailed-route violations | 0 | 0 | met |

These come from `signoff sim signoff/haylock.toml flow` on the controller with ready from
its own register. The setup path is clk_en at the slow corner: 0.31 ns of clock tree and
clock inverter and 0.33 ns in the register. ready reaches the port 0.65 ns after the
falling edge there, 0.10 ns inside its bound.

## Benches

| bench | what it runs | figures |
|---|---|---|
| channel_low | whole channel, 23.4375 MHz, 64 held samples | sfdr_dbc, gain, power_mw |
| channel_nyq | whole channel, 242.1875 MHz, 64 held samples | sfdr_dbc, gain, hold_settle_mv, stress margins of every device and of the core, Mi's least Vsd and Mk's least Vds, switch Vgs range, drift of the floating sample |
| channel_stress | whole channel, full-scale 242.1875 MHz, 16 held samples with 1 ps steps | stress margins of every device and of the core |
| track_bw | clock parked in track after one cycle, nine coherent 4 mV tones from 0.1 to 6 GHz | bw_ghz, peaking_db |
| feedthrough | clock parked in hold, full-scale 242.1875 MHz | ft_db |
| noise | .noise in track, each boosted gate tied through a noiseless 1 Mohm to its transient value | vn_uvrms, vgs_error_mv, switch_vgs_min |
| offset | zero differential input, four held samples, 20 mismatch samples | offset_mv |
| powerdown | whole channel with the power-down controller in Icarus (d_cosim), from reset with pd high; pd falls, rises in mid-track at full-scale 242.1875 MHz input and falls in mid-hold | stress margins of every device and of the core, pd to ready, bias lead over the clock, first held sample after ready, park levels, first track phase |
| wake | whole channel, clock parked, bias cut and turned back on (outside CI, benches/crossings.toml) | bias lines' and outputs' settling to 1 mV |
| core_bw | th_core alone with the bias cell, clock phases from sources through 50 ohm, parked in track | bw_ghz |
| bootswitch | both switches with their loads, driven by the clock generator from the bench clock, the tone's peak where the switch opens | stress, gate in hold, Vgs, Ron, pedestal, droop |
| switch_drive | two switches with their loads at 0.075 and 0.325 V, clock phases from sources | Vgs at both ends of the range, its fall, Vgs at the top over VDD |
| model | command: block simulations of the extracted core, the model fitted to them, and the channel at 242.1875 and 23.4375 MHz | model and transistor SFDR and their difference at both frequencies, the error budget at 242.1875 MHz (sampling-instant curvature, each error term's HD3 alone), Ron, Vgs, Cs, sampling instant, pedestal, follower gain, kT/C and follower noise |
| clkgen | the clock generator driving both switches, their sampling loads and 45 fF of wire a phase | gaps, sampling delay, edges, power, pd state, stress of every device of the clock generator and both switches, read from the netlist |
| follower | bias cell and both followers | gain, distortion, headroom, Mn's current, each device's output capacitance, Mp's gate capacitance, noise, wake-up |
| follower_compare | enhanced, plain and cascoded followers, each pair on its own bias cell, and the enhanced and plain ones again with an ideal current source in Mi's place (a bench-side reference) | gain, HD3 at 23.4375 and 242.1875 MHz, input capacitance, step residue, d's tracking, HD3 at 242.1875 MHz with the ideal source |
| logic | the power-down controller against its reference model, and its reset test, in Icarus | failures, unknown_outputs |
| flow | the power-down controller through the OpenROAD flow | setup_slack_ns, hold_slack_ns at each corner and worst, max_slew_violations, max_capacitance_violations, unconstrained_endpoints, antenna_violations, route_violations |

The channel benches, core_bw and model run on the extracted core under `signoff run`. The block
benches run on their leaf schematics. Every bench feeds its signals through 50 ohm and the
clock through 50 ohm with 30 ps edges, and loads each output with 170 fF (150 fF plus a
20 fF wire estimate). Channel runs use reltol 1e-4, gear integration and a 5 ps maximum
step, and channel_stress a 1 ps one. The held samples are read 0.95 ns after each falling
clock edge, where the sub-ADC samples, and hold settling is the largest change between
0.5 ns and 0.95 ns after the edge.

SFDR, gain and the tone-response bandwidth come from the Python package `haylock`
(spectrum.py, tones.py, post.py), which the benches' post scripts call. The SFDR code
wants a coherent record, with the number of cycles a whole number prime to the record
length, and it fails with a clear error on a non-coherent, empty or garbled record, as
does the bench that fed it.

The behavioural model (model.py, fitted by fit.py, run by modelbench.py) computes held
samples from the switch's Ron against input at its boosted Vgs, the track RC, the
sampling instant, pedestal, droop, what track leaves of the previous sample, the
follower's cubic and slope residue, kT/C and the follower's noise. doc/model_sweeps.rst
describes its terms, their fits, its error budget and its 4096-point sweeps. The model
bench compares the model with the transistors at 242.1875 MHz (the specification's row)
and at 23.4375 MHz (the project's row model_agreement_low): within 2.44 and 0.30 dB at
every corner in the CI run, in about 4 core-minutes a corner.

channel_low also runs at every corner for the project's stretch row sfdr_low_corners,
which is printed and gates nothing, because the specification sets SFDR at 23.4375 MHz
at tt only (Results above).

On the schematic a channel_nyq run at tt took 1.6 core-minutes, and halving its maximum
step to 2.5 ps moved SFDR by 0.05 dB. Magic writes each finger of the drawn units as a
transistor of its own, 550 of them, and a channel run on that netlist takes 8 to 14
core-minutes. The benches therefore simulate the extraction with each set of equal
parallel fingers merged into one device with m (`make extracted`, haylock/parallel.py),
which keeps every capacitance and takes 1.8 core-minutes a run (doc/failures.rst, "Extracted
core too slow for CI", with the comparison). th_core's own configuration keeps Magic's
netlist as it is.

## Running

The channel at the typical corner, both channel benches at once, with the figures and the
rows missed:

    make channel

Everything that CI runs (unit tests, then the layout and `signoff run` on every
configuration in signoff/):

    make check

The power-down controller's logic bench and its OpenROAD flow, with their figures:

    make logic
    make flow

Outside CI: `make layout` draws th_core into build/layout, `make doc/th_core_layout.png`
remakes the layout picture, `make crossings` runs each block's shortest bench at the
corner crossings (doc/crossings.rst), `make sweeps` runs the model bench at tt and the
model's SFDR and SNDR sweeps over frequency and amplitude (doc/model_sweeps.rst), `make
sweeps-follower` runs the three followers' HD3 against frequency at the four corners,
`make schematic-pngs` draws the follower and switch schematics for the datasheet, and
`make track-response` plots the track-mode response from the last signoff run.

A whole `.ci/run` on a fresh clone took 25 minutes 7 seconds of wall time on this
project's 8-core machine with nothing else running (commit f9ad4fc, timed with
/usr/bin/time), within the 30 minutes aimed at. The haylock sign-off takes 17 minutes of
it and is bound by the machine's cores, at 145 core-minutes for the whole run. The
sweeps, the crossings and the wake bench stay outside CI as make targets.

The build needs xschem, ngspice 45 with d_cosim, Magic, netgen, KLayout, Icarus Verilog, Yosys with
read_slang, OpenROAD and its flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib (requirements.txt, matplotlib for
the plots only), and `signoff`, the
project's sign-off command, which judges every figure against the specification's locked
limits. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met
yet, and parts of the specification not built yet, are listed in signoff/pending with
their measured figures; `signoff run` prints them.

## Documents

- doc/datasheet.rst: the channel's datasheet, every figure with its source and run.
- doc/design_review.rst: the findings of the plan's review and of the clock generator's,
  their fixes and the runs that cover them.
- doc/failures.rst: each design failure met so far, with its cause and fix.
- doc/crossings.rst: the blocks at the corner crossings.
- doc/model_sweeps.rst: the behavioural model, its agreement with the transistors and its
  sweeps.
