Design review
=============

The channel plan was reviewed before design work by reviewers who read only the
specification, the plan and the locked limits, and who worked concrete cases by hand. A
second review of the plan added case P1. The table keeps each finding, the fix taken, and
the bench or run that shows it. Figures are from the schematic; the run that made each is
named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - At the sampling edge the switch gate fell while the boost capacitor's bottom plate
       still floated, so the top plate stayed near VDD plus the input and the pass PMOS
       and its gate devices saw about 1.47 V at ff_hot.
     - high
     - The pass PMOS is turned off first (a 80 fF kit MIM from trkb kicks its gate to the
       top plate), and a sense device referenced to the bottom plate grounds it as soon as
       the gate has fallen one Vt below it, so the top plate falls with the gate.
     - Bootswitch bench, row switch_stress, 1 ps steps across the edge at 0.5 Vpp and 10%
       over range, every corner. Channel row stress over the core's devices. See the
       results table for the figures; the stress row is open (see P2).
   * - R2
     - A pass PMOS gated straight from the bottom plate is on through hold, fights the
       pull-down and leaves the switch gate at 0.3 to 0.6 V.
     - high
     - The pass PMOS gate is switched: to the bottom plate through a cascoded NMOS in
       track, to the top plate in hold.
     - Bootswitch bench, row switch_gate_in_hold (largest gate voltage in hold, at 0.075
       and 0.325 V inputs) and the hold supply current i_hold_ua.
   * - R3
     - The output-node budget left out Mi's overlap and junction and Mn's gate, so the
       track bandwidth at ss_hot could fall to 0.3 to 1.2 GHz.
     - high
     - Every device capacitance on sp, out and d is in the schematic with its junction
       areas. Mn is at L 0.5 um in moderate inversion.
     - track_bw at every corner, rows bandwidth and stability. The follower bench prints
       Mp's gate capacitance and the follower's input capacitance.
   * - R4
     - A large Mp drags the floating sample while the follower recovers in hold.
     - high
     - Mp's whole gate capacitance stays under Cs/3 (row mp_gate_capacitance).
     - channel_nyq row function (hold_settle_mv) at every corner; the post reads v(sp)
       from the same run. Met at tt, open at ss_hot (see failures).
   * - R5
     - Mn carries the output's displacement current; at too low a bias d stops tracking.
     - high
     - Mn biased at 0.37 mA, near six times the peak displacement current of the loaded
       output at 242 MHz.
     - Follower bench row mn_current_range; channel_nyq prints mn_min_ua and mn_max_ua at
       every corner.
   * - R6
     - A large pedestal takes the held node near 15 mV at the bottom of the range, where d
       leaves Mk no headroom.
     - medium
     - Half-size charge dummies, gated by hld so that they act after the switch is off.
       Mn widened to 80 um so that d stays high enough.
     - channel_nyq rows headroom_mi and headroom_mk at every corner. The ff, -40 C, 1.26 V
       crossing is not run yet.
   * - R7
     - Off-switch leakage at ff_hot droops the held node, more at low held voltage, which
       makes an odd-order spur.
     - medium
     - Switch at L 0.15 um; droop measured against held voltage.
     - Bootswitch bench prints droop at 15, 60 and 150 mV held; channel_nyq HD3 at ff_hot
       is inside sfdr_nyquist.
   * - R8
     - The bias lines recover slowly from power-down, so records start with low follower
       currents.
     - medium
     - The wake-up wait of the power-down controller comes from a transistor run.
     - Follower bench prints wake_vbp_ns and wake_vbn_ns (15 to 19 ns without wire
       load). pdctl is not built yet, so the case stays open in the pending list.
   * - R9
     - About 37 channel runs at 10 core-minutes overrun CI.
     - medium
     - A channel run must take at most 4 core-minutes; offset runs four held samples.
     - channel_nyq at tt timed with signoff sim; the figure is in the README.
   * - R10
     - At reltol 1e-3 a 0.7 V node carries -51 dB of error, too coarse for 62 dBc.
     - medium
     - reltol 1e-4 with gear integration and a fixed 5 ps maximum step.
     - One recorded channel_nyq run with the step halved; the change of SFDR is in the
       README.
   * - R11
     - A 1 Gohm tie against nA of leakage leaves the boosted node far off in .noise.
     - medium
     - A noiseless 1 Mohm tie to the transient's gate voltage, whose source is corrected
       once by the error of a first operating point.
     - noise bench, row noise_operating_point (Vgs error at most 10 mV) at 27 and 85 C.
   * - R12
     - Charge sharing on the boost capacitor lowers Vgs at the top of the input range.
     - low
     - Boost capacitor 1.4 pF.
     - channel_nyq prints switch_vgs_min and switch_vgs_max at every corner; the bootswitch
       bench prints vgs_min over VDD.
   * - P1
     - With pd tied low at power-up, the power-down controller starts in a random state
       and may raise ready before the bias lines have settled.
     - high
     - The controller gets a reset input, or pd must be high until the supply is valid,
       and unused states return to power-down.
     - Not built yet: the controller is on the pending list with this rule.
