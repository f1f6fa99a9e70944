Behavioural model and its sweeps
================================

The model (haylock/model.py) computes the channel's held samples from a handful of
terms, each fitted to block simulations of the extracted core at the corner in question.
It runs a 4096-point record in a few seconds, so it carries the long sweeps that the
transistor benches can't.

Each side of the channel is modelled the same way. The source drives the input node
through 50 ohm, and the switch's Ron, taken at the boosted Vgs that the channel gives at
each input level, connects it to the sampling node. Both nodes are integrated through
track (RK4 over the last nanosecond before the sampling instant). The switch opens a
level-dependent time after the falling clock edge, the held node takes a pedestal that
depends on its level and droops until the sub-ADC instant, and the follower maps it to
the output with a cubic. The follower enters hold behind the sample, so a residue that
grows with the slope at the sampling instant is left at the sub-ADC point. The held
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
     - constant and quadratic term in the held level
     - fitted with the pedestal's linear and cubic terms to the tones' differential held
       node (Gauss-Newton); the linear term cancels between the sides
   * - pedestal and droop
     - cubic and quadratic in the held level
     - dc levels, held node at mid-hold less the level, and its change to the sub-ADC
       instant
   * - follower
     - cubic of the held node, residue (r1 + r2 x^2) s
     - a0 and a2 from each side at the dc levels, a1, a3, r1 and r2 from the differential
       output over the dc levels and both tones
   * - follower noise
     - rms per side
     - noise deck, .noise of both followers on one bias cell, inputs held on Cs, 1 MHz
       to 5 GHz (an estimate: ngspice has no periodic noise)

The sampling deck drives the channel with seven dc levels and then with full-scale tones
at 309 MHz and 191 MHz, sixteen samples each. The tones lie either side of
242.1875 MHz and are not coherent, so their samples fall on many phases. The tones'
differential fits matter because the sides' even-order errors cancel in the output,
and the bias lines drift in common over the first tens of nanoseconds, which only the
differential output ignores. With a single 309 MHz tone the model differed from the
transistors by 2.2 dB at tt and 3.0 dB at ss_cold, and with both tones by 1.4 dB at most.

At tt the fit gives Ron 21.1 ohm at mid-range and 22.2 ohm at the top, the switch's Vgs
falling 23 mV across the range, Cs 606 fF, the sampling instant 166 ps after the
falling clock edge, a pedestal of -6.0 mV at mid-range and a follower gain of 0.965.

Agreement with the transistors
------------------------------

The same bench runs the channel at 242.1875 MHz on a 64-sample record in a run of its
own, and prints the size of the SFDR difference. The model's
SFDR is taken without noise, like the transistor run, whose devices are silent in
transient. Figures from `signoff sim signoff/haylock.toml model --corner CORNER`, run
once at each corner on the extracted core:

.. list-table::
   :header-rows: 1

   * - corner
     - model, dBc
     - transistors, dBc
     - difference, dB (at most 3)
   * - tt
     - 66.15
     - 66.84
     - 0.69
   * - ss_cold
     - 64.62
     - 63.26
     - 1.35
   * - ss_hot
     - 63.49
     - 64.19
     - 0.69
   * - ff_hot
     - 62.93
     - 63.77
     - 0.83

A run takes about 3.8 core-minutes, most of it the channel run.

The planted fault boost_capacitor_quarter draws the boost capacitor at 15 by 15 um
instead of 30.5 by 30.5 um, in the schematic and the layout. Its row is switch_vgs_top on
the switch_drive bench, which takes seconds. In a copy with the patch applied and rebuilt,
switch_drive read 0.711 VDD at tt against 0.887 VDD clean, and the model bench at tt
gave Ron 31.2 ohm at mid-range and 36.6 ohm at the top (21.1 and 22.2 ohm clean) with the
Vgs falling 83 mV across the range (23 mV clean). The transistors' SFDR at tt moved only
from 66.84 to 67.06 dBc, and the model stayed within 2.2 dB of it.

Sweeps
------

`make sweeps` runs the model bench at tt, then the model over 4096 coherent points
(an odd number of cycles, so that every sample falls on a new phase) with noise, and
writes doc/model_sweeps.csv and the two plots. Frequencies are the nearest coherent
ones to the targets, and amplitudes are in dB of 0.5 Vpp differential.

.. list-table:: Against frequency, 0 dBFS
   :header-rows: 1

   * - frequency, MHz
     - SFDR, dBc
     - SNDR, dB
   * - 9.89
     - 80.6
     - 56.8
   * - 23.32
     - 80.6
     - 56.8
   * - 49.93
     - 80.6
     - 56.8
   * - 99.98
     - 72.4
     - 56.6
   * - 150.02
     - 69.3
     - 56.5
   * - 200.07
     - 67.4
     - 56.4
   * - 242.07
     - 66.0
     - 56.2
   * - 249.88
     - 65.9
     - 56.2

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
     - 50.5
     - 26.7
   * - -20
     - 60.6
     - 36.8
     - 60.5
     - 36.7
   * - -12
     - 68.6
     - 44.8
     - 68.5
     - 44.7
   * - -6
     - 74.6
     - 50.8
     - 74.5
     - 50.7
   * - -3
     - 77.6
     - 53.8
     - 71.6
     - 53.7
   * - -1
     - 79.6
     - 55.8
     - 67.9
     - 55.5
   * - +0
     - 80.6
     - 56.8
     - 66.0
     - 56.2
   * - +1
     - 81.5
     - 57.8
     - 64.0
     - 56.8

.. image:: model_sweep_frequency.png

.. image:: model_sweep_amplitude.png

The transistor points on the frequency plot come from recorded runs at tt on the
extracted core: channel_low at 23.4375 MHz (72.2 dBc) and channel_nyq at 242.1875 MHz
(66.8 dBc), each by `signoff sim signoff/haylock.toml BENCH --corner tt` on this design.

Misses and limits
-----------------

At 23.4375 MHz the model gives 81.9 dBc on a 64-sample record against the
transistors' 72.2 dBc (channel_low, tt), so it misses by about 10 dB there and the
frequency sweep's low end is optimistic. The cause was traced with two extra channel runs
at 23.4375 MHz and tt on the extracted core, outside the benches. Freezing the bias lines
with 1 nF left the SFDR at 72.19 dBc, so the bias lines play no part. Saving the sampling
nodes showed a held-node cubic equal to the dc levels' (-0.0073 against -0.0075 V/V^3,
differential), while the follower's own quadratic and cubic terms, -0.018 and -0.032 a
side, differ from the model's -0.27 and -0.008. The sampling deck takes its dc levels
from 5.5 to 29.5 ns, while the bias lines still drift from the operating point, and in
an order that follows time, so the drift corrupts those two terms. The tone-fitted
pedestal cubic then makes up for the follower's, and at 242.1875 MHz the errors cancel.

Four further fits were tried, each at tt and ss_cold against the same transistor runs,
with the dc levels moved after 14.5 ns and put in an order apart from time, which gives
the follower's terms as the channel shows them:

1. The pedestal's cubic kept from the dc levels, and a term that moves the sampling
   instant with level times slope: 23.4375 MHz matches (72.19 against 72.25 dBc at tt),
   but 242.1875 MHz misses by 3.0 dB at tt and 5.5 dB at ss_cold.
2. As 1, with the cubic refitted to the tones and the dc levels together: 0.3 dB at tt
   and 3.0 dB at ss_cold at 242.1875 MHz, and 65.9 dBc at 23.4375 MHz.
3. The cubic from the tones alone, without the slope term: 1.6 dB at tt and ss_cold,
   and 81.9 dBc again at 23.4375 MHz.
4. As 1, with the follower's gain and residue fitted end to end against the model's own
   held node and a third residue term in the level times the slope squared: 72.21 dBc
   at 23.4375 MHz, but 3.5 dB at tt and 7.7 dB at ss_cold at 242.1875 MHz.

After the first fit the held node's third-harmonic error at the tones grows about as the
square of frequency (0.14 mV at 309 MHz, 0.05 mV at 191 MHz, tt), in a phase that none
of the model's terms takes. No fit met both frequencies, so the committed fit is the one
above, which meets the specification's row at every corner.

With noise on, SNDR at full scale is near 56.8 dB and is set by noise: kT/C of 606 fF
is 82 uVrms a side and the follower's estimate 147 uVrms a side. On 4096 points the noise
floor puts the largest noise bin near 80.6 dB below the fundamental, so below 100 MHz
the sweep's SFDR is that floor rather than a spur. Neither SNDR nor the sweeps have a
row in the specification.

The model is compared with the transistors at 242.1875 MHz only, and on SFDR only.
Mismatch, jitter and the clock generator's supply noise are not modelled.
