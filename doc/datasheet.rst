Haylock track-and-hold channel
==============================

Haylock is one channel of a four-way time-interleaved ADC front end on IHP SG13G2, built
from sg13_lv devices on a 1.2 V supply. It samples a 0.5 Vpp differential input at
500 MS/s and holds each sample for a sub-ADC, which it drives at 150 fF per side plus
wire. A bootstrapped NMOS switch on each side samples onto a 450 fF cap_cmim capacitor,
and an enhanced PMOS source follower buffers the held voltage. The follower's drain is
held one NMOS Vgs below its output, so the PMOS works at a fixed Vsd. Against a plain or
cascoded follower at the same current and load this gives more gain and about a third of
the input capacitance. A two-phase non-overlapping clock generator drives both switches,
a bias mirror turns the 100 uA reference into the follower currents, and a small
power-down controller parks the clock, cuts the bias and wakes the channel in order.

.. image:: th_core_layout.png
   :width: 100%

Block diagram
-------------

::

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

The switches, dummies, sampling capacitors and followers form th_core, which is drawn in
Magic (35,939 um2) and extracted. The clock generator and the bias cell are schematics
with wire-load estimates, and the power-down controller is synthesisable SystemVerilog
that goes through the kit's OpenROAD flow.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, 0.2 V common mode, 0.5 Vpp differential, from 50 ohm a side
   * - clk
     - in
     - 500 MS/s sample clock, 30 ps edges; high tracks, the falling edge samples
   * - rst_n
     - in
     - asynchronous reset of the power-down controller, active low; held low until the
       supply is valid
   * - pd
     - in
     - power-down request, active high, asynchronous to clk
   * - iref
     - in
     - 100 uA reference current, sunk into the bias cell
   * - outp, outn
     - out
     - held differential output, for 150 fF per side plus wire
   * - ready
     - out
     - high while the held samples are valid
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V

The analog channel (spice/haylock.spice, symbol xschem/haylock.sym) has pd_clk and
pd_bias in place of pd, rst_n and ready. The controller (rtl/pdctl.sv) drives them through
a kit inverter each, so that a schematic places the channel symbol, the controller and two
sg13g2_inv_4 cells. The inverters sit beside the controller, and each line carries 20 fF of
wire from its inverter to the channel, as in the powerdown bench. With no wire on pd_clk,
the clock edges pull it below ground far enough that the clock generator's pd input device
exceeds the stress limit at ff_hot. Each leaf cell (clkgen, bias, bootswitch, follower) and
th_core have symbols of their own in xschem/.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply
     - 1.14 to 1.26 V
   * - temperature
     - -40 to 85 C
   * - input
     - 0.5 Vpp differential at 0.2 V common mode, 50 ohm a side
   * - clock
     - 500 MS/s, 30 ps edges, 50 ohm source
   * - reference current
     - 100 uA
   * - load
     - 150 fF per side, plus 20 fF of estimated wire
   * - sign-off corners
     - tt (1.20 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives), ss_hot (1.14 V, 85 C,
       wcs), ff_hot (1.26 V, 85 C, bcs)

Performance
-----------

Every figure below comes from the CI run of commit f9ad4fc (`.ci/run` on a fresh clone,
which runs `signoff run signoff/haylock.toml` and `signoff run signoff/th_core.toml`),
unless the row says otherwise. The channel
benches simulate the extracted th_core (Magic's C-only extraction, parallel fingers merged,
with a 40 fF estimate of each Mp n-well) with the clock generator and the bias cell as
schematics. The worst corner's figure is given, with the corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 12 24

   * - Figure
     - Limit
     - Value
     - Corner
     - Source and bench
   * - SFDR at 23.4375 MHz, 64 held samples
     - at least 62 dBc
     - 72.5 dBc
     - tt
     - extracted core, channel_low
   * - SFDR at 242.1875 MHz, 64 held samples
     - at least 56 dBc (60 stretch)
     - 68.1 dBc
     - ss_cold
     - extracted core, channel_nyq
   * - track-mode -3 dB bandwidth, source to loaded output
     - at least 1.2 GHz
     - 1.37 GHz
     - ss_hot
     - extracted core, track_bw
   * - track-mode peaking
     - at most 1 dB
     - 0 dB
     - all
     - extracted core, track_bw
   * - hold-mode feedthrough at 242.1875 MHz
     - at most -50 dB
     - -73.2 dB
     - ff_hot
     - extracted core, feedthrough
   * - output noise, 1 MHz to 5 GHz, track mode
     - at most 400 uVrms
     - 209 uVrms
     - tt, 85 C
     - extracted core, noise (.noise estimate)
   * - power with the clock running
     - at most 9 mW
     - 5.49 mW
     - tt
     - extracted core, channel_low
   * - model SFDR at 242.1875 MHz against the transistors
     - within 3 dB
     - 2.44 dB
     - ss_hot
     - model against extracted core, model
   * - model SFDR at 23.4375 MHz against the transistors
     - within 3 dB
     - 0.30 dB
     - ss_cold
     - model against extracted core, model
   * - differential offset sigma, 20 mismatch samples
     - at most 5 mV (stretch)
     - 2.14 mV
     - tt
     - extracted core, offset
   * - held-sample gain at 23.4375 MHz
     - 0.8 to 1.0
     - 0.920
     - tt
     - extracted core, channel_low
   * - hold settling, mid-hold to the sub-ADC point
     - at most 1 mV
     - 0.95 mV
     - ss_hot
     - extracted core, channel_nyq
   * - hold settling, 8 mismatch samples
     - at most 1 mV
     - 0.31 mV
     - tt
     - extracted core, channel_nyq
   * - device stress margin, every device
     - at least 0 mV
     - 1.9 mV
     - ss_cold
     - extracted core, channel_nyq
   * - device stress margin, every device, 1 ps steps
     - at least 0 mV
     - 1.5 mV
     - ss_cold
     - extracted core, channel_stress
   * - device stress margin, switches, dummies, followers
     - at least 0 mV
     - 1.9 mV
     - ss_cold
     - extracted core, channel_nyq
   * - device stress margin through power-down and wake-up
     - at least 0 mV
     - 2.3 mV
     - ss_cold
     - extracted core with the controller in Icarus, powerdown
   * - the same, switches, dummies, followers
     - at least 0 mV
     - 2.3 mV
     - ss_cold
     - extracted core with the controller, powerdown
   * - pd falling or reset release to ready
     - at most 60 ns
     - 59.0 ns
     - ss_hot
     - extracted core with the controller, powerdown
   * - first held sample after ready against a settled one
     - at most 1 mV
     - 0.25 mV
     - ss_hot
     - extracted core with the controller, powerdown
   * - controller against its reference model
     - no mismatch
     - 0
     - RTL
     - Icarus, logic
   * - controller outputs unknown after reset
     - none
     - 0
     - RTL
     - Icarus, logic
   * - controller setup slack after routing, 5% derate
     - at least 0 ns
     - 0.008 ns
     - slow Liberty
     - OpenROAD flow, flow
   * - controller hold slack after routing, 5% derate
     - at least 0 ns
     - 0.124 ns
     - fast Liberty
     - OpenROAD flow, flow
   * - detailed-route, slew, capacitance and antenna violations, unconstrained endpoints
     - 0
     - 0
     -
     - OpenROAD flow, flow
   * - th_core area
     -
     - 35,939 um2
     -
     - layout, DRC and LVS clean (th_core configuration)

On the extracted core the switch's Vgs at the sampling instant stays between 0.955 V
(ss_hot) and 1.082 V (ff_hot), and the follower's current source and sink keep at least
203 mV and 187 mV of Vds over the record (channel_nyq). SFDR at 242.1875 MHz is 71.2,
68.1, 80.1 and 74.6 dBc at tt, ss_cold, ss_hot and ff_hot, and bandwidth 1.53, 1.56, 1.37
and 1.52 GHz. SFDR at 23.4375 MHz is 72.5, 66.0, 66.8 and 82.3 dBc, where the
specification sets the row at tt alone.

Error budget
------------

The model bench splits the third harmonic at 242.1875 MHz into its terms: each term of the
model alone, with the others made linear, on the parameters it fits to the extracted core
at each corner (the same CI run). The plan's budget, made by hand before the design, asked for
the switch and Cs below -70 dBc and the follower below -66 dBc at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - third harmonic at 242.1875 MHz, each term alone
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - sampling-instant curvature, ps/V^2 (budget 30)
     - 31.9
     - 17.2
     - 4.1
     - 24.0
   * - switch Ron, dBc
     - -103.8
     - -86.0
     - -85.2
     - -117.8
   * - sampling instant, dBc
     - -74.0
     - -79.1
     - -86.0
     - -77.0
   * - pedestal, dBc
     - -78.8
     - -83.8
     - -80.5
     - -95.5
   * - droop, dBc
     - -114.2
     - -102.1
     - -105.1
     - -97.3
   * - memory of the previous sample, dBc
     - -88.1
     - -86.3
     - -68.1
     - -85.6
   * - switch and Cs together (every term but the follower), dBc
     - -74.1
     - -85.4
     - -72.5
     - -76.4
   * - follower, dBc (plan: below -66)
     - -78.4
     - -67.3
     - -68.8
     - -81.9
   * - whole model, dBc
     - -71.3
     - -67.4
     - -77.7
     - -74.2
   * - transistors, dBc (channel_nyq SFDR)
     - -71.2
     - -68.1
     - -80.1
     - -74.6

The switch and Cs meet the plan's -70 dBc at every corner, and the sampling instant, which
set HD3 near -64 dBc before the clock path was rebuilt, is now at -74 dBc or below. The
follower is now the largest term at the slow corners, and at ss_cold its term alone (-67.3
dBc) is below the 68 dBc that the rebuild aimed at, while the channel reads 68.1 dBc. At
ss_hot the memory of the previous sample, which a short track phase leaves, nearly cancels
the follower's compression, so the channel reads better there than either term alone. The
curvature at tt is 1.9 ps/V^2 over its 30 ps/V^2 budget, where the switch's HD3 is still 4
dB under the plan's bar.

Plots
-----

The model's 4096-point sweeps at tt (`make sweeps`, doc/model_sweeps.rst) give SFDR and
SNDR against input frequency and amplitude. The model is fitted to block simulations of the
extracted core at the same corner. SNDR is set by noise (kT/C and the follower's .noise
estimate), 56.7 dB at low frequency and 56.6 dB at 242 MHz at full scale (`make sweeps`,
commit 65637a3). The triangles are the transistor runs at tt (channel_low and channel_nyq
on the extracted core). The model bench holds the model within 3 dB of the transistors
at both 23.4375 and 242.1875 MHz (doc/model_sweeps.rst).

.. image:: model_sweep_frequency.png

.. image:: model_sweep_amplitude.png

The track-mode response from source to loaded output at the four corners, from the
track_bw runs of the CI run of commit 65637a3, before the MIM on hldb, whose bandwidths
the CI run of f9ad4fc repeats to 0.01 GHz (`make track-response` reads them from
build/signoff, doc/track_response.csv). The gain includes the follower's, so the lowest
tone reads -0.3 to -0.4 dB:

.. image:: track_response.png

The enhanced follower
---------------------

The follower is the design's technique. The PMOS follower Mp has its n-well on its source,
and an NMOS Mn with its gate on the output holds Mp's drain one Vgs below the output, so
Mp works at a fixed Vsd and its gate-drain capacitance is bootstrapped. The comparison
bench (follower_compare) runs it beside a plain PMOS follower (drain to ground) and a
cascoded one, each pair at the same Mi, Mp, load and 50 ohm source, on a bias cell of its
own, at every corner. Figures are from the CI run, on the leaf schematics:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - enhanced / plain / cascoded
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gain at 23.4375 MHz
     - 0.968 / 0.933 / 0.918
     - 0.958 / 0.926 / 0.913
     - 0.962 / 0.930 / 0.915
     - 0.970 / 0.936 / 0.912
   * - HD3 at 23.4375 MHz, dBc
     - -77.3 / -77.7 / -67.4
     - -65.2 / -68.3 / -64.5
     - -66.8 / -69.8 / -63.6
     - -81.4 / -80.4 / -57.6
   * - HD3 at 242.1875 MHz, dBc
     - -78.3 / -78.7 / -67.9
     - -65.4 / -68.7 / -64.8
     - -66.6 / -70.0 / -63.8
     - -79.5 / -81.6 / -57.9
   * - input capacitance at 242.1875 MHz, fF
     - 14.6 / 49.8 / 55.2
     - 14.9 / 49.5 / 54.7
     - 15.3 / 48.1 / 53.3
     - 14.9 / 50.6 / 57.1

The enhanced follower has 3.4 to 3.7% more gain than the better of the other two and
33 to 36 fF less input capacitance at every corner. Its HD3 beats the cascoded follower's
everywhere but trails the plain one's by 0.4 to 3.4 dB at 242.1875 MHz, most at the slow
corners, where Mi works near its knee and the enhanced follower's higher gain takes it
further in. That row stays open (design failure notes, three attempts).

In this design the technique gives 3.4 to 3.7% more gain and about a third of the input
capacitance. Its linearity shows only with an ideal current source. The same bench runs the
enhanced and the plain follower once more with an ideal current source in Mi's place, at
the enhanced follower's own Mi current, as a reference on the bench that never stands in the
channel. At 242.1875 MHz the enhanced follower then reads -95.7, -121.0, -90.9 and
-83.4 dBc against the plain one's -88.2, -90.6, -89.3 and -84.3 dBc at tt, ss_cold, ss_hot
and ff_hot. It wins by 7.4, 30.4 and 1.6 dB at the first three and trails by 1.0 dB at
ff_hot. With the kit PMOS as the source its HD3 does not win, because at 1.14 V Mi has only
about 0.2 V of Vsd at the top of the range and its output conductance there sets both
followers' HD3. The ideal-source figures come from `signoff sim signoff/haylock.toml
follower_compare --corner CORNER` at the four corners, on the leaf schematics. The
-121.0 dBc at ss_cold is a null where terms cancel, and a time step four times finer moves
it by 0.8 dB.

HD3 against frequency for the three, from `make sweeps-follower` (leaf schematics, doc/follower_sweep.csv):

.. image:: follower_hd3.png

.. image:: follower_schematic.png
   :width: 100%

The bootstrapped switch keeps its Vgs near VDD across the input range with a 1.4 pF
cap_cmim boost capacitor. In hold the capacitor is charged to VDD and the switch gate held
at ground through a cascoded pull-down, and in track its top plate drives the gate. The
switch opens on one fast edge, the fall of its gate: a local inverter in each switch turns
trk's soft fall into smp, which turns on the pull-down, and the gate falls from 90 to 10%
in 31 to 39 ps (clkgen bench), so the instant at which it passes the input plus Vt hardly
moves with the input. Every other clock edge is soft, 40 to 255 ps, and every device of
the channel stays within VDD + 50 mV. The sampling instant comes 155, 204, 212 and 119 ps
after the falling clock edge at tt, ss_cold, ss_hot and ff_hot (clkgen bench).

.. image:: bootswitch_schematic.png
   :width: 100%

Power-down and wake-up
----------------------

pd is synchronised to clk. When pd rises, ready falls and the clock generator is parked
in hold together, on the falling edge after the synchronised pd reaches the state, and the
bias is cut half a cycle later. When pd falls, the bias is turned on, the controller waits
25 cycles (twice the channel's slowest bias wake-up, 24.6 ns at ss_hot), releases the clock
on a falling edge, and raises ready one cycle later, on the falling edge that ends the first
whole track phase. From pd falling or the reset release, ready is high within 59.0 ns at
every corner, and the first sample taken with ready high is within 0.25 mV of the same
input phase held in a long run (powerdown bench, extracted core). The other benches stand
for the controller awake, with ready high and pd low. ready comes from a falling-edge
register, and the flow holds it to 0.75 ns after that edge (0.65 ns at the slow Liberty
corner), so a receiver that reads it with the held sample 0.95 ns after the edge has
0.2 ns for its setup.

Open rows
---------

These rows are not met. Each stays in signoff/pending with its best figure, and each has
three recorded attempts in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Row
     - Best figure
     - Cause
   * - the switch's own stress margin on its bench (the project's own row)
     - -12.25 mV at ss_cold
     - The leaf schematic has no wire on smp, and trk's fall pulls smp below ground
       before it rises. In the drawn core, with 30 fF on smp, every device of the running
       channel is within its limit at every corner and crossing.
   * - enhanced follower's HD3 advantage (the project's own row)
     - -3.4 dB at ss_hot
     - Mi's output conductance near its knee at the slow corners.

At the crossing ss_cold_bcs (ss, 1.14 V, -40 C, bcs passives) the powerdown bench misses
its stress rows by 0.21 mV, at Mc of the n-side switch in the first track phase after a
wake (powerdown bench on the extracted core, run once outside CI, doc/crossings.rst). It
is listed in signoff/pending and not mended yet.

Magic's extraction on this kit gives an n-well no capacitance, so a 40 fF estimate of each
Mp well stands beside the extracted core (a tool item in signoff/pending).
