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
 pd ──── clkgen and bias
```

The switches, dummies, sampling capacitors and followers form th_core, which is drawn in
Magic and extracted. The clock generator and the bias cell stay schematic, with wire-load
estimates between the cells.

## Results

The channel is signed off by `signoff run signoff/haylock.toml`, which simulates every
channel bench on the extracted th_core (C-only extraction of the Magic layout) with the
clock generator and bias cell as schematics, at tt (1.20 V, 27 C), ss_cold (1.14 V,
-40 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V, 85 C). The extracted column comes from
that run. The schematic column comes from `signoff sim signoff/haylock.toml BENCH
--schematic` on the same design, with no wire on th_core's nets. Each column gives the
worst corner's figure, with the corner in parentheses. Rows marked open stand in
signoff/pending.

| figure | limit | schematic | extracted core | bench | status |
|---|---|---|---|---|---|
| SFDR at 23.4375 MHz, tt | at least 62 dBc | 76.8 dBc | 72.2 dBc | channel_low | met |
| SFDR at 242.1875 MHz | at least 56 dBc | 64.7 dBc (ss_hot) | 63.3 dBc (ss_cold) | channel_nyq | met |
| SFDR at 242.1875 MHz, stretch | at least 60 dBc | 64.7 dBc (ss_hot) | 63.3 dBc (ss_cold) | channel_nyq | met |
| held-sample gain, 23.4375 MHz, tt | 0.8 to 1.0 | 0.898 | 0.914 | channel_low | met |
| power, clock running, tt | at most 9 mW | 5.01 mW | 5.20 mW | channel_low | met |
| hold settling, mid-hold to sub-ADC point | at most 1 mV | 0.29 mV (ss_hot) | 0.78 mV (ss_hot) | channel_nyq | met |
| hold settling, 8 mismatch samples, tt | at most 1 mV | | 0.28 mV (worst sample) | channel_nyq | met |
| track bandwidth, source to loaded output | at least 1.2 GHz | 1.69 GHz (ss_hot) | 1.47 GHz (ss_hot) | track_bw | met |
| track peaking | at most 1 dB | 0 dB | 0 dB | track_bw | met |
| th_core bandwidth alone | at least 1.2 GHz | | 1.46 GHz (ss_hot) | core_bw | met |
| hold feedthrough at 242.1875 MHz | at most -50 dB | -84.1 dB (ff_hot) | -73.0 dB (ff_hot) | feedthrough | met |
| output noise, 1 MHz to 5 GHz, .noise estimate | at most 400 uVrms | | 209 uVrms (tt, 85 C) | noise | met |
| offset sigma, 20 mismatch samples, stretch | at most 5 mV | | 0.85 mV | offset | met |
| device stress margin, every device | at least 0 mV | -31.2 mV (ss_cold) | -26.5 mV (ss_cold) | channel_nyq | open |
| device stress margin, switches, dummies, followers | at least 0 mV | -7.5 mV (ss_cold) | -6.0 mV (ss_cold) | channel_nyq | open |
| device stress margin, pd in mid-track and out in mid-hold | at least 0 mV | | -26.5 mV (ss_cold) | powerdown | open |
| model SFDR at 242.1875 MHz against the transistors | within 3 dB | | 1.35 dB (ss_cold) | model | met |

The noise, offset, mismatch, power-down, th_core bandwidth and model rows were run on the
extracted core only. The model row's figures come from `signoff sim signoff/haylock.toml
model --corner CORNER`, run once at each corner, not from a whole `signoff run`. On the
extracted core the clock reaches the switch through more wire, so the switch opens later
and its Vgs is lower, which is why hold settling and SFDR move between the two columns.

The project's own rows hold at every corner, on the leaf schematics: clock gaps of at
least 60 ps, and 57 ps at ff, -40 C and 1.26 V (clkgen), Mn's least current at 0.78 of
its bias, Mp's gate capacitance at most 144 fF, Mi and Mk headroom of at least 29 mV and
30 mV over the input range (follower), the switch's own stress margin at least 1.7 mV and
its gate in hold at most 44 mV (bootswitch), and the switch's Vgs late in track at the top
of the range at least 0.871 VDD (switch_drive, ff_hot). On the extracted core the noise
bench's Vgs error is at most 0.8 mV and its switch Vgs at least 1.04 V, and the switch Vgs
at the sampling instant stays between 0.99 V (ss_hot) and 1.10 V (ff_hot), at least
0.87 VDD.
The crossings are in doc/crossings.rst.

The follower comparison bench (follower_compare) runs the enhanced follower beside a
plain and a cascoded PMOS follower at the same Mi, Mp, load and source. The enhanced one
wins on gain and input capacitance at every corner and loses on HD3 at 242.1875 MHz,
whose row stays open:

| follower at 242.1875 MHz, schematic | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain, enhanced / plain / cascoded | 0.968 / 0.933 / 0.918 | 0.958 / 0.926 / 0.913 | 0.962 / 0.930 / 0.915 | 0.970 / 0.936 / 0.912 |
| input capacitance, fF | 14.6 / 49.8 / 55.2 | 14.9 / 49.5 / 54.7 | 15.3 / 48.1 / 53.3 | 14.9 / 50.6 / 57.1 |
| HD3, dBc | -78.3 / -78.7 / -67.9 | -65.4 / -68.7 / -64.8 | -66.6 / -70.0 / -63.8 | -79.5 / -81.6 / -57.9 |

The stress rows are open because the clock generator's edges kick its own nets and the
switch's clock inputs 50 to 80 mV past the rails, and the kick follows the edge rate
rather than the stage size. The HD3 comparison is open because at the slow corners Mi
works near its knee, and the enhanced follower's higher gain and output level take it
further in. doc/failures.rst gives both, with the three attempts made on each.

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
and the clock tracks cross it once, so both switches see the same length. The core is
34,082 um2. DRC (the kit's KLayout deck) and LVS (Magic and netgen) are clean in
`signoff run signoff/th_core.toml`, which ends in SIGNOFF PASS.

| net | extracted wire, fF |
|---|---|
| sampling node sp / sn | 73.7 / 76.0 |
| output outp / outn | 93.7 / 97.7 |
| follower drain node d, p / n | 125.5 / 128.3 |
| switch gate g | 22.1 |
| boost capacitor top / bottom plate | 32.0 / 42.8 |
| trk / trkb / hld | 60.9 / 55.5 / 32.2 |

The schematic's 2 fF estimate of each main switch's and feedthrough dummy's drain-source
fringe compares with 4.31 and 4.30 fF across the main switches and 4.18 and 4.17 fF
across the feedthrough dummies in the extracted netlist. Magic's extraction gives an
n-well no capacitance, so a 40 fF estimate of each Mp well stands beside the extracted
core on each output (spice/haylock.spice and the core_bw bench), listed as a tool item
in signoff/pending.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, 0.2 V common mode, 0.5 Vpp differential, 50 ohm source on each side |
| clk | in | 500 MS/s sample clock; high tracks, the falling edge samples |
| pd | in | power-down, active high, asynchronous; parks the clock in hold and cuts the bias |
| iref | in | 100 uA reference current, sunk into the bias cell |
| outp, outn | out | held differential output |
| vdd, vss | supply | 1.14 to 1.26 V, -40 to 85 C |

With pd low the channel samples from power-up. The power-down controller, which will
sequence pd and raise a ready output, is not built yet. Until it is, a user that powers
down must allow the bias lines about 25 ns after pd falls (follower bench, 15 to 21 ns
over the corners with no wire load on the lines) before taking samples. The controller
must wake in order from any state its flip-flops take at power-up with pd tied low, so it
will have a reset input, or pd must be held high until the supply is valid, and its
unused states will return to power-down.

## Cells

| cell | source | contents |
|---|---|---|
| clkgen | xschem/clkgen.sch | two levels of static gates from clk to every output: x = NAND(clk, hldb, pd_n) gives trkb and trk, hld = NOT(trk OR (clk AND pd_n)) gives hldb; pd parks it in hold |
| bias | xschem/bias.sch | cascoded mirror from iref to vbp and vbn, diodes at 0.85 of a follower unit; pd shuts it off |
| bootswitch | xschem/bootswitch.sch | bootstrapped NMOS switch, 1.4 pF cap_cmim boost capacitor |
| follower | xschem/follower.sch | Mp with its n-well on its source, six Mi units, Mn, thirteen Mk units |
| th_core | spice/th_core.spice, layout/th_core.tcl | both switches, cross-coupled feedthrough dummies, charge dummies, Cs, both followers |
| haylock | spice/haylock.spice | clkgen, bias and th_core |

The xschem leaves are drawn as schematics, with the supply at the top, the signal path
from left to right and the reason for each size beside its device. `make netlists`
netlists them (xschem in batch mode) into build/netlist, which is not committed.
build/netlist/th_core.spice is assembled by make from th_core and its two children so
that it stands alone as a cell, and it is the schematic that LVS compares the layout
with. Every device carries its junction areas and perimeters, and matched devices (the
Mi and Mk units) are separate instances, so that mismatch and the layout see every unit.
The nets between the cells carry wire-load estimates in haylock.spice.

## Benches

| bench | what it runs | figures |
|---|---|---|
| channel_low | whole channel, 23.4375 MHz, 64 held samples | sfdr_dbc, gain, power_mw |
| channel_nyq | whole channel, 242.1875 MHz, 64 held samples | sfdr_dbc, gain, hold_settle_mv, stress margins of every device and of the core, Mi's least Vsd and Mk's least Vds, switch Vgs range, drift of the floating sample |
| track_bw | clock parked in track after one cycle, nine coherent 4 mV tones from 0.1 to 6 GHz | bw_ghz, peaking_db |
| feedthrough | clock parked in hold, full-scale 242.1875 MHz | ft_db |
| noise | .noise in track, each boosted gate tied through a noiseless 1 Mohm to its transient value | vn_uvrms, vgs_error_mv, switch_vgs_min |
| offset | zero differential input, four held samples, 20 mismatch samples | offset_mv |
| powerdown | whole channel from zero, pd asserted in mid-track at full-scale input and released in mid-hold | stress margins of every device and of the core |
| core_bw | th_core alone with the bias cell, clock phases from sources through 50 ohm, parked in track | bw_ghz |
| bootswitch | one switch with its load, clock phases from sources | stress, gate in hold, Vgs, Ron, pedestal, droop |
| switch_drive | two switches with their loads at 0.075 and 0.325 V, clock phases from sources | Vgs at both ends of the range, its fall, Vgs at the top over VDD |
| model | command: block simulations of the extracted core, the model fitted to them, and the channel at 242.1875 MHz | model and transistor SFDR and their difference, Ron, Vgs, Cs, sampling instant, pedestal, follower gain, kT/C and follower noise |
| clkgen | the clock generator driving both switches, their sampling loads and 45 fF of wire a phase | gaps, sampling delay, edges, power, pd state, stress of every device |
| follower | bias cell and both followers | gain, distortion, headroom, Mn's current, each device's output capacitance, Mp's gate capacitance, noise, wake-up |
| follower_compare | enhanced, plain and cascoded followers, each pair on its own bias cell | gain, HD3 at 23.4375 and 242.1875 MHz, input capacitance, step residue, d's tracking |

The channel benches, core_bw and model run on the extracted core under `signoff run`. The block
benches run on their leaf schematics. Every bench feeds its signals through 50 ohm and the
clock through 50 ohm with 30 ps edges, and loads each output with 170 fF (150 fF plus a
20 fF wire estimate). Channel runs use reltol 1e-4, gear integration and a 5 ps maximum
step. The held samples are read 0.95 ns after each falling clock edge, where the sub-ADC
samples, and hold settling is the largest change between 0.5 ns and 0.95 ns after the
edge.

SFDR, gain and the tone-response bandwidth come from the Python package `haylock`
(spectrum.py, tones.py, post.py), which the benches' post scripts call. The SFDR code
wants a coherent record, with the number of cycles a whole number prime to the record
length, and it fails with a clear error on a non-coherent, empty or garbled record, as
does the bench that fed it.

The behavioural model (model.py, fitted by fit.py, run by modelbench.py) computes held
samples from the switch's Ron against input at its boosted Vgs, the track RC, the
sampling instant, pedestal, droop, the follower's cubic and slope residue, kT/C and the
follower's noise. doc/model_sweeps.rst describes its terms, their fits and its 4096-point
sweeps. The model agrees with the transistors at 242.1875 MHz, and at 23.4375 MHz it reads
about 10 dB above them, a miss that the same document explains.

On the schematic a channel_nyq run at tt took 1.6 core-minutes, and halving its maximum
step to 2.5 ps moved SFDR by 0.05 dB. On the extracted core, whose 550 devices are the
single fingers of the drawn units, a channel_nyq or channel_low run takes about 8 to 10
core-minutes.

## Running

The channel at the typical corner, both channel benches at once, with the figures and the
rows missed:

    make channel

Everything that CI runs (unit tests, then the layout and `signoff run` on every
configuration in signoff/):

    make check

Outside CI: `make layout` draws th_core into build/layout, `make doc/th_core_layout.png`
remakes the layout picture, `make crossings` runs each block's shortest bench at the
corner crossings (doc/crossings.rst), and `make sweeps` runs the model bench at tt and the
model's SFDR and SNDR sweeps over frequency and amplitude (doc/model_sweeps.rst).

A whole `.ci/run` on a fresh clone took 42 minutes of wall time on this project's 8-core
machine with nothing else running (timed with /usr/bin/time), over the 30 minutes aimed
at. The 17 runs of the channel decks on the extracted core (four corners of channel_nyq,
its eight mismatch samples, channel_low, four of powerdown) take 8 to 10 core-minutes
each. The model bench adds about 3.8 core-minutes at each corner (make sweeps, timed
with /usr/bin/time at tt), most of it its own channel run.

The build needs xschem, ngspice 45, Magic, netgen, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib (requirements.txt, matplotlib for
the sweep plots only), and `signoff`, the
project's sign-off command, which judges every figure against the specification's locked
limits. Only a run whose last line is SIGNOFF PASS is signed off. Rows that are not met
yet, and parts of the specification not built yet, are listed in signoff/pending with
their measured figures; `signoff run` prints them.

## Documents

- doc/design_review.rst: the findings of the plan's review and of the clock generator's,
  their fixes and the runs that cover them.
- doc/failures.rst: each design failure met so far, with its cause and fix.
- doc/crossings.rst: the blocks at the corner crossings.
- doc/model_sweeps.rst: the behavioural model, its agreement with the transistors and its
  sweeps.
