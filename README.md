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

RESULTS_TABLE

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
down must allow the bias lines about 20 ns after pd falls (follower bench, tt and
ss_cold, no wire load on the lines) before taking samples.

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
| track_bw | clock parked in track after one cycle, nine coherent 4 mV tones from 0.1 to 6 GHz | bw_ghz, peaking_db |
| feedthrough | clock parked in hold, full-scale 242.1875 MHz | ft_db |
| noise | .noise in track, each boosted gate tied through a noiseless 1 Mohm to its transient value | vn_uvrms, vgs_error_mv |
| offset | zero differential input, four held samples, 20 mismatch samples | offset_mv |
| bootswitch | one switch with its load, clock phases from sources | stress, gate in hold, Vgs, Ron, pedestal, droop |
| clkgen | the clock generator on 250 fF loads | gaps, delay, skews, edges, power, pd state |
| follower | bias cell and both followers | gain, distortion, headroom, Mn's current, Mp's gate capacitance, noise, wake-up |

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

TIMING_NOTE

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
