Behavioural model and its sweeps
================================

The model (haylock/model.py) computes the channel's held samples from a handful of
terms, each fitted to block simulations of the extracted core at the corner in question.
It runs a 4096-point record in a few seconds, so it carries the long sweeps that the
transistor benches can't.

Each side of the channel is modelled the same way. The source drives the input node
through 50 ohm, and the switch's Ron, taken at the boosted Vgs that the channel gives at
each input level, connects it to the sampling node. Both nodes are integrated through
track (RK4 over the last nanosecond before the sampling instant). The switch opens a time
after the falling clock edge that depends on the held level x and on the sampling node's
slope s there, t0 + t2 x^2 + k x s. The held node takes a pedestal that depends on its
level and droops until the sub-ADC instant. Track does not settle completely, so the held
node also keeps a small part of the step from the previous sample's level u, a memory
term (u - x)(m0 + m1 u + m2 x + m3 u^2 + m4 u x + m5 x^2). The follower maps the held
node to the output with a cubic. The follower enters hold behind the sample, so a residue
that grows with the slope at the sampling instant is left at the sub-ADC point. The held
sample is the differential output 0.95 ns after the falling clock edge, as the channel
benches read it. kT/C of the sampling node, through the follower's gain, and the
follower's own noise are added per side with a fixed seed.

Parameters
----------

The model bench (`signoff sim signoff/haylock.toml model --corner CORNER`) runs three
block simulations on the extracted th_core with the clock generator and the bias cell
as schematics, fits the parameters, and writes them to parameters.json in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Term
     - Parameters
     - Block simulation and fit
   * - switch Vgs
     - quadratic in the input level
     - sampling deck, seven dc levels, gate less input 50 ps before trk falls
   * - Ron
     - cubic in the input level
     - switch deck, the main switch alone at the measured Vgs, 1 mV across it
   * - track capacitances
     - Cs on the sampling node, Cin on the input node
     - sampling deck's tones in track: vin - vs = Ron Cs dvs/dt, then the source's
       current, each as a median over the steeper half of the tones
   * - sampling instant
     - t0, t2 and k in t0 + t2 x^2 + k x s
     - Gauss-Newton on the tones' differential held node at the sub-ADC instant: t0, t2
       and the pedestal's linear term on the whole miss, then t2 and k on what is left
       once each tone's offset and fundamental are removed, then t0 and the linear term
       again; the linear term in x cancels between the sides
   * - pedestal and droop
     - cubics in the held level
     - dc levels, held node at mid-hold less the level, and its change to the sub-ADC
       instant; the pedestal's linear term comes from the tones
   * - memory
     - m0 to m5 of the previous level u and the level x
     - sampling deck's level pairs, the held node at the sub-ADC instant on the first
       sample after each step less that on the second
   * - follower
     - cubic of the held node, residue (r1 + r2 x^2) s
     - a0 and a2 from each side at the dc levels, a1 and a3 from the differential output
       there; r2 from the tones' differential output with each tone's fundamental
       removed, then r1 from the whole
   * - follower noise
     - rms per side
     - noise deck, .noise of both followers on one bias cell, inputs held on Cs, 1 MHz
       to 5 GHz (an estimate: ngspice has no periodic noise)

The sampling deck drives the channel with seven dc levels, then with full-scale tones
at 309 MHz and 191 MHz, sixteen samples each, and then with level pairs. The dc levels
are sampled from 25.5 ns on, because the bias lines drift from the operating point for
about the first 20 ns of a run.
With both inputs held at 0.2 V the outputs moved by 12 mV from 5.5 ns to 20 ns and by
less than 0.01 mV after 21.5 ns (a copy of the model bench's channel deck, run once at tt
outside the benches). The tones lie either side of 242.1875 MHz and are not coherent, so
their samples fall on many phases. Their differential fits matter because the sides'
even-order errors cancel in the output. Every static term (pedestal, droop, the
follower's cubic) comes from the dc levels, and the tones give only the terms that vanish
at low frequency, so the model holds at both ends of the band.

From 118.52 ns the tone stops and the source steps through five levels a side (0.075,
0.1375, 0.2, 0.2625 and 0.325 V, the n side mirrored), each held for two track phases, in
an order in which each of the 20 ordered pairs of two different levels follows once. The
first sample after a step keeps part of the level before, and the second, taken 2 ns
later on the same level, does not, so their difference is the memory of that pair with
no drift between them. The memory term is fitted to those 40 differences. It vanishes for
a steady input and is small at 23.4375 MHz, where a sample follows one of nearly the same
level. Near 250 MHz a sample follows one of nearly the opposite level, so the memory's
cubic part there acts like a static cubic of the held node.

The model's gain and delay can't follow the channel's own linear response at both tones
exactly. At tt that misfit is 0.28 mV rms of the differential held node, against a third
harmonic of 0.13 mV in amplitude that t2 makes at 309 MHz. The harmonic terms (t2, k and
r2) are therefore fitted to what is left once each tone's offset and fundamental are
removed, where the fit leaves 9.5 uV rms at tt and 10.0 uV rms at ss_cold (computed from
the sampling deck's data and the parameters of the model bench runs at commit 588255b,
before the clock path was rebuilt).

At tt the fit gives Ron 21.8 ohm at mid-range and 23.1 ohm at the top, the switch's Vgs
falling 27 mV across the range, Cs 601 fF, the sampling instant 189 ps after the
falling clock edge with a curvature of 32 ps/V^2, a pedestal of -8.2 mV at mid-range, a
memory m0 of 1.6e-3 and a follower gain of 0.968 (model bench, tt, commit 8ae7d50,
extracted core).

Agreement with the transistors
------------------------------

The same bench runs the channel at 242.1875 MHz and at 23.4375 MHz, each on a 64-sample
record in a run of its own, beside the sampling deck, and prints the size of the SFDR
difference at each. The model's SFDR is taken without noise, like the transistor runs,
whose devices are silent in transient. The specification's row holds the difference at
242.1875 MHz within 3 dB at every corner, and the project's row model_agreement_low does
the same at 23.4375 MHz. Figures from `signoff sim signoff/haylock.toml model --corner
CORNER --samples 0` at commit 8ae7d50, once at each corner, on the extracted core with
the rebuilt clock path:

.. list-table::
   :header-rows: 1

   * - corner
     - 242.1875 MHz, model / transistors, dBc
     - difference, dB
     - 23.4375 MHz, model / transistors, dBc
     - difference, dB
   * - tt
     - 71.27 / 71.22
     - 0.05
     - 72.54 / 72.55
     - 0.01
   * - ss_cold
     - 67.42 / 67.64
     - 0.22
     - 66.17 / 66.08
     - 0.10
   * - ss_hot
     - 74.46 / 75.96
     - 1.49
     - 66.80 / 67.07
     - 0.27
   * - ff_hot
     - 74.21 / 74.69
     - 0.49
     - 82.28 / 82.46
     - 0.17

A run takes about 3.9 core-minutes at ss_hot (233 s of CPU time, 117 s of wall time with
the three long decks side by side). With the level pairs the sampling deck runs to
202.6 ns and takes longer than the channel runs (79 s against 58 s at ss_hot). The fit
takes 29 s there, about twice as long as before, because the model now also samples
the edge before each one.

Error budget
------------

The bench also prints how the distortion at 242.1875 MHz divides between the error
terms, from the model it has just fitted. For each term the model is run with that term
as fitted and every other one cut to its linear part: Ron and the sampling instant
constant, pedestal and droop linear in the level, the memory's m0 alone, the follower a
gain with its r1 s residue. The third harmonic of that noiseless 64-sample record is the
term's share. The switch's share keeps every term but the follower's, so it is the
model's held node. The shares are phasors, so they do not add in dB, and the whole
model's HD3 is printed beside them. The sampling-instant curvature is t2, and k is the
level times slope term, in ps for 1 V of level times 1 V/ns of slope.

The bench also compares the held node (the differential sampling node at the sub-ADC
instant, before the follower) and the output with the transistors' own, at 242.1875 MHz
from the channel run. Each third harmonic is given in dB against the fundamental and as a
phase against the fundamental's cube, so that a static compressive cubic reads 180
degrees and an expansive one 0, wherever the record starts. Same runs as above:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - aperture_curvature_ps_per_v2
     - 31.7
     - 17.9
     - 6.9
     - 23.8
   * - aperture_slope_ps_ns_per_v2
     - -7.5
     - -3.9
     - 3.9
     - 1.5
   * - hd3_ron_dbc
     - -104.0
     - -86.5
     - -85.9
     - -118.0
   * - hd3_aperture_dbc
     - -74.1
     - -79.2
     - -85.5
     - -77.0
   * - hd3_pedestal_dbc
     - -78.9
     - -88.0
     - -81.8
     - -94.9
   * - hd3_droop_dbc
     - -114.2
     - -102.0
     - -105.0
     - -97.3
   * - hd3_memory_dbc
     - -87.9
     - -88.7
     - -70.1
     - -86.0
   * - hd3_follower_dbc
     - -78.4
     - -67.2
     - -68.8
     - -81.9
   * - hd3_switch_dbc
     - -74.1
     - -84.4
     - -74.8
     - -76.5
   * - hd3_model_dbc
     - -71.3
     - -67.4
     - -74.5
     - -74.2
   * - held node HD3, model / transistors, dBc
     - -74.1 / -73.4
     - -84.4 / -82.1
     - -74.8 / -73.9
     - -76.5 / -76.9
   * - held node HD3 phase, model / transistors, degrees
     - 117 / 112
     - 76 / 79
     - 8 / -5
     - 114 / 113
   * - output HD3, model / transistors, dBc
     - -71.3 / -71.2
     - -67.4 / -67.6
     - -74.5 / -76.0
     - -74.2 / -74.7
   * - output HD3 phase, model / transistors, degrees
     - 140 / 135
     - 172 / 170
     - 173 / -172
     - 136 / 137

With the switch's gate falling in about 30 ps, the sampling instant moves little with
the level, and its curvature reads 7 to 32 ps/V^2 (70 to 87 ps/V^2 on the circuit before
the clock path was rebuilt, commit 588255b). The sampling instant still sets the held
node's third harmonic at tt and ff_hot, where it lies near 115 degrees, between a static
cubic and one of the slope. At ss_cold the follower's compressive cubic sets the output.
At ss_hot the memory term sets the held node, at 8 degrees, nearly opposite the
follower's cubic, so the two cancel and the output reads 6 dB below the follower alone.
The droop's cubic part, 0.9 to 6.5 uV at the ends of the range, compares with a scatter
of the dc levels' droop about the fit of 2.8 to 5.1 uV rms (sampling deck data of the same
runs), and its share stays below -97 dBc.

The planted fault boost_capacitor_quarter draws the boost capacitor at 15 by 15 um
instead of 30.5 by 30.5 um, in the schematic and the layout. Its row is switch_vgs_top on
the switch_drive bench, which takes seconds. In a copy with the patch applied and rebuilt
(`make netlists layout extracted`, commit 588255b, before the clock path was rebuilt),
switch_drive read 0.711 VDD at tt against 0.887 VDD clean, and the model bench at tt gave
Ron 31.2 ohm at mid-range and 36.6 ohm at the top (21.1 and 22.2 ohm clean), with the Vgs
falling 83 mV across the range (23 mV clean) and the Ron share of HD3 at -81.7 dBc
(-109.3 dBc clean). The transistors' SFDR at tt moved from 66.87 to 67.08 dBc at 242.1875
MHz and from 72.20 to 68.87 dBc at 23.4375 MHz, and the model stayed within 0.68 and 0.02
dB of them.

Sweeps
------

`make sweeps` runs the model bench at tt, then the model over 4096 coherent points
(an odd number of cycles, so that every sample falls on a new phase) with noise, and
writes doc/model_sweeps.csv and the two plots. Frequencies are the nearest coherent
ones to the targets, and amplitudes are in dB of 0.5 Vpp differential. The figures below
come from `make sweeps` on the design as signed off, with the rebuilt clock path and the
memory term (model, tt).

.. list-table:: Against frequency, 0 dBFS
   :header-rows: 1

   * - frequency, MHz
     - SFDR, dBc
     - SNDR, dB
   * - 9.89
     - 73.3
     - 56.7
   * - 23.32
     - 72.5
     - 56.7
   * - 49.93
     - 73.8
     - 56.7
   * - 99.98
     - 71.7
     - 56.7
   * - 150.02
     - 72.1
     - 56.7
   * - 200.07
     - 70.8
     - 56.6
   * - 242.07
     - 71.6
     - 56.6
   * - 249.88
     - 71.0
     - 56.6

.. list-table:: Against amplitude
   :header-rows: 1

   * - amplitude, dBFS
     - SFDR at 23.32 MHz, dBc
     - SNDR at 23.32 MHz, dB
     - SFDR at 242.07 MHz, dBc
     - SNDR at 242.07 MHz, dB
   * - -30
     - 50.6
     - 26.8
     - 50.6
     - 26.8
   * - -20
     - 60.6
     - 36.8
     - 60.6
     - 36.8
   * - -12
     - 68.6
     - 44.8
     - 68.6
     - 44.8
   * - -6
     - 74.6
     - 50.8
     - 74.6
     - 50.8
   * - -3
     - 77.6
     - 53.8
     - 77.6
     - 53.7
   * - -1
     - 74.4
     - 55.8
     - 73.7
     - 55.7
   * - 0
     - 72.5
     - 56.7
     - 71.6
     - 56.6
   * - 1
     - 70.6
     - 57.6
     - 69.5
     - 57.5

The transistor points on the frequency plot come from the channel runs at tt on the
extracted core in the CI run named in the README: channel_low at 23.4375 MHz (72.6 dBc)
and channel_nyq at 242.1875 MHz (71.2 dBc).

With the sampling instant's curvature down to 32 ps/V^2 at tt, the model's distortion is
nearly flat with frequency, 71 to 74 dBc up to Nyquist. With noise on, SNDR at full
scale is 56.7 dB at low frequency and 56.6 dB at 242 MHz, set by noise: kT/C of 601 fF
is 83 uVrms a side and the follower's estimate 147 uVrms a side. Below full scale SFDR
grows by about 2 dB a dB down to -3 dBFS, because the third harmonic falls as the cube of
the amplitude, and further down the largest spur is a noise bin, so it falls with the
amplitude.
Neither SNDR nor the sweeps have a row in the specification.

Misses and limits
-----------------

Up to commit 817fbb6 the model read 82.25 dBc at 23.4375 MHz against the transistors'
72.20 dBc at tt, 10.05 dB optimistic, and 2.0 to 6.1 dB at the other corners, while it
met 242.1875 MHz. Two causes added up. The dc levels were taken from 5.5 ns, while the
bias lines still drifted, and in an order that follows time, so the follower's cubic came
out at -0.008 a side against the -0.033 that the channel shows. The tones' fit then let
the pedestal's cubic and the sampling instant's curvature take up the misfit of the
fundamental, and a pedestal cubic far from the dc levels' (+0.006 against -0.027 at tt),
which holds at every frequency, made up for the follower's near 242 MHz only. The channel's figures come from two runs
of the model bench's channel deck at tt with the sampling nodes saved, outside the
benches: fitted from the held nodes to the outputs, the follower's cubic is -0.032 and
-0.033 a side at 23.4375 MHz and -0.034 and -0.036 at 242.1875 MHz.

Each try below changed one thing and was run with the model bench at every corner
(`--samples 0`, extracted core). The differences are as the bench prints them, the
model's SFDR less the transistors', in size:

.. list-table::
   :header-rows: 1
   :widths: 10 42 24 24

   * - commit
     - change
     - 242.1875 MHz, dB (tt, ss_cold, ss_hot, ff_hot)
     - 23.4375 MHz, dB (tt, ss_cold, ss_hot, ff_hot)
   * - 817fbb6
     - none: dc levels from 5.5 ns, every tone term fitted to the whole miss
     - 0.68, 1.35, 0.69, 0.82
     - 10.05, 6.15, 5.32, 2.02
   * - 9523ae8
     - dc levels from 25.5 ns, once the bias lines have settled
     - 1.44, 0.02, 0.60, 0.74
     - 7.05, 3.29, 5.57, 2.20
   * - 5202884
     - t2 and the pedestal's cubic refitted to the tones' harmonics alone
     - 0.16, 0.66, 0.55, 0.27
     - 3.15, 0.29, 1.33, 1.08
   * - 1fc5a81
     - the pedestal's cubic kept from the dc levels, t2 alone from the harmonics
     - 0.37, 0.66, 0.02, 0.58
     - 0.19, 0.28, 0.22, 0.33
   * - 4c3385e
     - the level times slope term k in the sampling instant, fitted with t2
     - 0.13, 0.77, 0.52, 0.24
     - 0.21, 0.29, 0.23, 0.34
   * - e5084b6
     - the follower's a1 and a3 from the dc levels alone, r2 from the harmonics
     - 0.09, 0.57, 0.35, 0.25
     - 0.08, 0.02, 0.03, 0.31
   * - 588255b
     - droop as a cubic, and t0 and the pedestal's linear term refitted last
     - 0.08, 0.54, 0.33, 0.27
     - 0.01, 0.13, 0.17, 0.09

The settled dc levels gave the follower's cubic as the channel shows it (-0.0326 at tt),
but the tones' pedestal cubic still made up the difference (+0.006 against -0.028 from
the new dc levels). With the fundamental removed, t2 at tt went from 90 to 71 ps/V^2 and
the tones' pedestal cubic to -0.011, still short of the dc levels' -0.028. The tones see
less compression than the dc levels, an in-phase third-order error of the held node that
grows with frequency. Keeping the dc cubic met both frequencies, and k takes up that
error at the tones. k moves the held node by k x s^2, so its third harmonic grows as the
square of the frequency and is 40 dB lower at 23.4375 MHz than at 242.1875 MHz. With k,
the held node's third harmonic at 242.1875 MHz and tt lies at 97 degrees against the
transistors' 96 (106 without it). With the final fit the model's held node is within 0.31
dB and 13 degrees of the transistors' in third harmonic at every corner and both
frequencies (channel runs with the sampling nodes saved, as above, at each corner).

Four earlier fits, made before the projection, each at tt and ss_cold with the dc levels
moved after 14.5 ns and put in an order apart from time, did not meet both frequencies:
the pedestal's cubic from the dc levels with the k term (0.06 dB at 23.4375 MHz, but 3.0
and 5.5 dB at 242.1875 MHz), the same with the cubic refitted to tones and levels
together (0.3 and 3.0 dB at 242.1875 MHz, 65.9 dBc at 23.4375 MHz), the cubic from the
tones alone (81.9 dBc at 23.4375 MHz), and a third residue term with the follower
fitted end to end (3.5 and 7.7 dB at 242.1875 MHz). The whole-miss fit of the tones,
which they all shared, was the common fault.

Memory at ss_hot
~~~~~~~~~~~~~~~~

Once the switch's gate fell in about 30 ps, the model without a memory term (commit
76eb55c, whose model is that of cbd181a) missed the transistors at ss_hot by 7.13 dB at
242.1875 MHz, 68.82 against 75.96 dBc, and met the other corners within 0.4 dB. Its
follower share alone, -68.7 dBc, was larger than the transistors' whole HD3. The held
node showed why. The transistors' read -73.9 dBc at -5 degrees, an expansive cubic nearly
opposite the follower's compression, and the model's read -87.8 dBc at -85 degrees. In
the sampling deck's tones (a fit to each tone's sixteen samples) the transistors'
held-node HD3 turned from 47 degrees at 191 MHz to -91 degrees at 309 MHz, far faster
than t2 and k can follow, which pointed at a term that depends on the sample before.

A copy of the model bench's channel deck in which the source steps through every ordered
pair of seven levels from 0.075 to 0.325 V, the first level of each pair held for two
samples and the second for one, was run once at ss_hot and once at ss_cold outside the
benches (extracted core, commit 76eb55c). At the slow corners the held node drops about
42 mV at the rising clock edge, and the switch's gate only starts to rise about 0.45 ns
before the falling clock edge, so track is short. On each side a falling step leaves
about 2e-3 of itself on the next sample at both corners. A rising step leaves less the
nearer it ends to the top of the range. From 0.075 to 0.325 V it leaves 133 uV at ss_hot
against 612 uV for the opposite step, where ss_cold gives 324 and 557 uV. In the
differential output, with each sample following one of nearly the opposite level, that is
a cubic of the held level, -2(m3 - m4 + m5) in the memory term's parameters. It is
expansive at ss_hot and ss_cold (0.079 and 0.009) and slightly compressive at tt and
ff_hot (-0.010 and -0.012), in the model bench runs at commit 8ae7d50.

Each try below changed one thing and was run with the model bench at every corner
(`--samples 0`, extracted core). The differences are as the bench prints them:

.. list-table::
   :header-rows: 1
   :widths: 10 42 24 24

   * - commit
     - change
     - 242.1875 MHz, dB (tt, ss_cold, ss_hot, ff_hot)
     - 23.4375 MHz, dB (tt, ss_cold, ss_hot, ff_hot)
   * - 76eb55c
     - none: the held node and the output compared as phasors, no memory term
     - 0.36, 0.31, 7.13, 0.17
     - 0.05, 0.14, 0.30, 0.24
   * - 8ae7d50
     - the memory term, fitted to level pairs that the sampling deck steps through
     - 0.05, 0.22, 1.49, 0.49
     - 0.01, 0.10, 0.27, 0.17

With the memory term the model's held node at ss_hot reads -74.8 dBc at 8 degrees against
the transistors' -73.9 dBc at -5 degrees, and the other corners stay within 2.3 dB and 7
degrees (Error budget, above). The memory is measured on steady levels, while a tone
moves through track, and this is the likely source of the 1.49 dB left at ss_hot. The
same fit, run outside the bench on the ss_hot data of commit 76eb55c with the memory
taken from the seven-level pairs, gave 2.31 dB. Taking the level that ends the step from
the source 0.3, 0.6 or 0.9 ns before the falling clock edge instead, around where the
switch starts to conduct, moved it further off, to between 4.1 and 9.5 dB.

The model is compared with the transistors at 242.1875 and 23.4375 MHz, on SFDR only.
Mismatch, jitter and the clock generator's supply noise are not modelled.
