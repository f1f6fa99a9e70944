# Haylock

Haylock is the track-and-hold channel of a four-way time-interleaved ADC front end on IHP
SG13G2 (sg13_lv devices, 1.2 V). It samples a 0.5 Vpp differential input at 500 MS/s and
holds each sample for a sub-ADC, which it drives at 150 fF per side plus wire. A
bootstrapped NMOS switch on each side samples onto a cap_cmim capacitor, and an enhanced
PMOS source follower buffers the held voltage. The follower's drain is held one NMOS Vgs
below its output, so the PMOS works at a fixed Vsd: this is the technique that sets the
design apart, and it raises the buffer's gain and linearity and lowers its input
capacitance.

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

## Results

All figures are from the schematic (transistors with junction areas and the wire-load
estimates), made by `signoff run signoff/haylock.toml` with the benches named below, at
tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C), ss_hot (1.14 V, 85 C) and ff_hot (1.26 V,
85 C). The worst corner is the one with the least margin. Rows marked open are not met
yet and stand in signoff/pending.

| figure | limit | tt | worst | worst at | bench | status |
|---|---|---|---|---|---|---|
| SFDR at 23.4375 MHz | at least 62 dBc | 70.3 dBc | | tt only | channel_low | met |
| SFDR at 242.1875 MHz | at least 56 dBc | 66.2 dBc | 66.0 dBc | ff_hot | channel_nyq | met |
| held-sample gain, 23.4375 MHz | 0.8 to 1.0 | 0.904 | | tt only | channel_low | met |
| power, clock running | at most 9 mW | 4.12 mW | | tt only | channel_low | met |
| hold settling, mid-hold to sub-ADC point | at most 1 mV | 0.88 mV | 1.57 mV | ss_hot | channel_nyq | open at ss_hot |
| track bandwidth, source to loaded output | at least 1.2 GHz | 1.66 GHz | 1.48 GHz | ss_hot | track_bw | met |
| track peaking | at most 1 dB | 0 dB | 0 dB | every corner | track_bw | met |
| hold feedthrough at 242.1875 MHz | at most -50 dB | -86.1 dB | -84.4 dB | ff_hot | feedthrough | met |
| output noise, 1 MHz to 5 GHz (.noise estimate) | at most 400 uVrms | 213 uVrms | 234 uVrms | tt, 85 C | noise | met |
| device stress margin, switches, dummies and followers | at least 0 mV | -2.8 mV | -18.7 mV | ss_cold | channel_nyq | open |
| device stress margin, every device of the channel | at least 0 mV | -118 mV | -124 mV | ss_cold | channel_nyq | open |
| device stress margin, pd in mid-track and out in mid-hold (own row) | at least 0 mV | -6.6 mV | -18.7 mV | ss_cold | powerdown | open |
| SFDR at 242.1875 MHz, stretch | at least 60 dBc | 66.2 dBc | 66.0 dBc | ff_hot | channel_nyq | met |
| offset sigma, 20 mismatch samples, stretch | at most 5 mV | 2.57 mV | | tt only | offset | met |
| model SFDR against the transistors | within 3 dB | | | | model | not built |

The project's own rows, from the design review, hold at every corner: clock gaps of at
least 54 ps (clkgen), Mn's least current at 0.67 of its bias (follower), Mp's gate
capacitance at most 141 fF (follower), the switch's own stress margin at least 1.7 mV and
its gate in hold at most 44 mV (bootswitch), Mi and Mk headroom of at least 80 mV and
15 mV (channel_nyq), and the noise bench's Vgs error at most 0.5 mV (noise). The switch
Vgs at the sampling instant stays between 1.02 V (ss_cold) and 1.12 V (ff_hot), at least
0.87 VDD.

The stress rows are open because the clock generator's edges overshoot the rails (its
internal nodes by 155 to 175 mV, its outputs by about 50 mV), which carries onto the gate
of the switch's pull-down. Hold settling at ss_hot is open because the follower settles
with a time constant near 110 ps there. doc/failures.rst gives both, with the attempts
made. Mi and Mk are drawn as m copies of one unit, and copies made with m share one mismatch
draw, so the offset figure does not yet see their units as separate devices.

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
down must allow the bias lines about 20 ns after pd falls (follower bench, 16 to 19 ns at
tt and ss_cold with no wire load on the lines) before taking samples. The controller must
wake in order from any state its flip-flops take at power-up with pd tied low, so it will
have a reset input, or pd must be held high until the supply is valid, and its unused
states will return to power-down.

## Cells

| cell | source | contents |
|---|---|---|
| clkgen | xschem/clkgen.sch | two-phase non-overlapping clock of static CMOS gates; pd parks it in hold |
| bias | xschem/bias.sch | cascoded mirror from iref to vbp and vbn; pd shuts it off |
| bootswitch | xschem/bootswitch.sch | bootstrapped NMOS switch, 1.4 pF cap_cmim boost capacitor |
| follower | xschem/follower.sch | Mp with its n-well on its source, Mi, Mn, Mk |
| th_core | spice/th_core.spice | both switches, cross-coupled feedthrough dummies, charge dummies, Cs, both followers |
| haylock | spice/haylock.spice | clkgen, bias and th_core |

The xschem leaves are netlisted by `make netlists` (xschem in batch mode) into
build/netlist, which is not committed. build/netlist/th_core.spice is assembled by make
from th_core and its two children so that it stands alone as a cell. Every device
carries its junction areas and perimeters. The capacitors on nets that will be long in
the drawn core are estimates, listed together at the end of th_core.spice (and of
haylock.spice for the nets between cells), and come out once th_core is drawn and
extracted. They include a 2 fF drain-source fringe for each main switch and each
feedthrough dummy, which the device model lacks.

## Benches

| bench | what it runs | figures |
|---|---|---|
| channel_low | whole channel, 23.4375 MHz, 64 held samples | sfdr_dbc, gain, power_mw |
| channel_nyq | whole channel, 242.1875 MHz, 64 held samples | sfdr_dbc, gain, hold_settle_mv, stress margins, Mi and Mk headroom, Mn's current range, switch Vgs range |
| track_bw | clock parked in track after one cycle, nine coherent 4 mV tones from 0.1 to 6 GHz | bw_ghz, peaking_db, each follower device's capacitance on the output |
| feedthrough | clock parked in hold, full-scale 242.1875 MHz | ft_db |
| noise | .noise in track, each boosted gate tied through a noiseless 1 Mohm to its transient value | vn_uvrms, vgs_error_mv |
| offset | zero differential input, four held samples, 20 mismatch samples | offset_mv |
| bootswitch | one switch with its load, clock phases from sources | stress, gate in hold, Vgs, Ron, pedestal, droop |
| clkgen | the clock generator on 250 fF loads | gaps, delay, skews, edges, power, pd state |
| follower | bias cell and both followers | gain, distortion, headroom, Mn's current, Mp's gate capacitance, noise, wake-up |
| powerdown | whole channel from zero, pd asserted in mid-track at full-scale input and released in mid-hold | core and whole-channel stress margins |

Every bench feeds its signals through 50 ohm and the clock through 50 ohm with 30 ps
edges, and loads each output with 170 fF (150 fF plus a 20 fF wire estimate). Channel
runs use reltol 1e-4, gear integration and a 5 ps maximum step. The held samples are
read 0.95 ns after each falling clock edge, where the sub-ADC samples, and hold settling
is the largest change between 0.5 ns and 0.95 ns after the edge.

SFDR, gain and the tone-response bandwidth come from the Python package `haylock`
(spectrum.py, tones.py, post.py), which the benches' post scripts call. The SFDR code
wants a coherent record, with the number of cycles a whole number prime to the record
length, and it fails with a clear error on a non-coherent, empty or garbled record, as
does the bench that fed it.

A channel_nyq run at tt, timed with `/usr/bin/time signoff sim signoff/haylock.toml
channel_nyq --corner tt` on this project's 8-core machine, takes 1.6 core-minutes (97.8 s
of CPU time, one ngspice thread) against the budget of 4. The same run with the maximum
step halved to 2.5 ps took 2.2 core-minutes and moved SFDR from 66.20 to 66.25 dBc
(0.05 dB), hold settling from 0.882 to 0.880 mV, and the core stress margin from -2.8 to
-3.9 mV, since the finer step catches more of the clock generator's overshoot. In a whole
`signoff run` on 8 cores, the spec check took 192 s and the planted fault 16 s of wall
time.

## Running

The channel at the typical corner, with its figures:

    make channel

Everything that CI runs (unit tests, then `signoff run` on every configuration in
signoff/):

    make check

The build needs xschem, ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
numpy and pytest (requirements.txt), and `signoff`, the project's sign-off command, which
judges every figure against the specification's locked limits. Only a run whose last line
is SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification
not built yet, are listed in signoff/pending with their measured figures; `signoff run`
prints them.

## Documents

- doc/design_review.rst: the findings of the plan's review, their fixes and the runs that
  cover them.
- doc/failures.rst: each design failure met so far, with its cause and fix.
