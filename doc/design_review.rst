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
       over range, every corner: met, least margin 1.7 mV at ss_cold. In the channel the
       stress row is open, because the clock generator's trkb overshoot reaches the gate
       of the switch's pull-down (-2.8 mV at tt, -18.7 mV at ss_cold). The powerdown
       bench asserts pd in mid-track with the input at the top of its range and releases
       it in mid-hold. Its row powerdown_stress is open too (-6.6 mV at tt, at the first
       track edge after pd falls).
   * - R2
     - A pass PMOS gated straight from the bottom plate is on through hold, fights the
       pull-down and leaves the switch gate at 0.3 to 0.6 V.
     - high
     - The pass PMOS gate is switched: to the bottom plate through a cascoded NMOS in
       track, to the top plate in hold.
     - Bootswitch bench, row switch_gate_in_hold (largest gate voltage in hold, at 0.075
       and 0.325 V inputs): met, at most 44 mV at ss_hot. The hold supply current
       i_hold_ua is at most 0.07 uA (ff_hot).
   * - R3
     - The output-node budget left out Mi's overlap and junction and Mn's gate, so the
       track bandwidth at ss_hot could fall to 0.3 to 1.2 GHz.
     - high
     - Every device capacitance on sp, out and d is in the schematic with its junction
       areas. Mn is at L 0.5 um in moderate inversion.
     - track_bw at every corner, rows bandwidth and stability: met, at least 1.48 GHz
       (ss_hot) with no peaking. track_bw also prints the capacitance that each follower
       device puts on the output (intrinsic, overlap and junction terms). At ss_hot Mi
       gives 116 fF, most of it overlap to vbp, Mp 94 fF and Mn 253 fF, of which 166 fF is
       Cgs to d, which follows the output. The follower bench prints Mp's gate
       capacitance and the follower's input capacitance.
   * - R4
     - A large Mp drags the floating sample while the follower recovers in hold.
     - high
     - Mp's whole gate capacitance stays under Cs/3 (row mp_gate_capacitance).
     - channel_nyq row function (hold_settle_mv) at every corner, and sample_settle_mv,
       the drift of v(sp) - v(sn) over the same window. The sample drifts at most 0.3 mV.
       The row is met at tt (0.88 mV) and open at ss_hot (1.57 mV), where the follower
       itself settles too slowly.
   * - R5
     - Mn carries the output's displacement current; at too low a bias d stops tracking.
     - high
     - Mn biased at 0.37 mA, near six times the peak displacement current of the loaded
       output at 242 MHz.
     - Follower bench row mn_current_range: met, Mn's least current is 0.67 of its bias.
       channel_nyq prints mn_min_ua and mn_max_ua at every corner. The channel's value
       includes the track-to-hold steps, where Mn falls to 8 to 62 uA for a moment.
   * - R6
     - A large pedestal takes the held node near 15 mV at the bottom of the range, where d
       leaves Mk no headroom.
     - medium
     - Half-size charge dummies, gated by hld so that they act after the switch is off.
       Mn widened to 80 um so that d stays high enough.
     - channel_nyq rows headroom_mi and headroom_mk at every corner: met, at least 80 mV
       for Mi (ss_cold) and 15 mV for Mk (ff_hot). The pedestal is -8 to -11 mV
       (bootswitch bench). The ff, -40 C, 1.26 V crossing is not run yet.
   * - R7
     - Off-switch leakage at ff_hot droops the held node, more at low held voltage, which
       makes an odd-order spur.
     - medium
     - Switch at L 0.15 um; droop measured against held voltage.
     - Bootswitch bench prints droop at 15, 60 and 150 mV held. channel_nyq at ff_hot
       gives 66.0 dBc, the lowest SFDR of the four corners.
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
     - channel_nyq at tt timed with signoff sim: 1.6 core-minutes, recorded in the
       README.
   * - R10
     - At reltol 1e-3 a 0.7 V node carries -51 dB of error, too coarse for 62 dBc.
     - medium
     - reltol 1e-4 with gear integration and a fixed 5 ps maximum step.
     - One recorded channel_nyq run at tt with the step halved to 2.5 ps: SFDR moved by
       0.05 dB (README).
   * - R11
     - A 1 Gohm tie against nA of leakage leaves the boosted node far off in .noise.
     - medium
     - A noiseless 1 Mohm tie to the transient's gate voltage, whose source is corrected
       once by the error of a first operating point.
     - noise bench, row noise_operating_point (Vgs error at most 10 mV) at 27 and 85 C:
       met, 0.5 mV at 85 C. Without the correction the error was 13 mV at 85 C.
   * - R12
     - Charge sharing on the boost capacitor lowers Vgs at the top of the input range.
     - low
     - Boost capacitor 1.4 pF.
     - channel_nyq prints switch_vgs_min and switch_vgs_max at every corner: 1.02 V at
       ss_cold to 1.12 V at ff_hot. The bootswitch bench gives at least 0.87 VDD.
   * - P1
     - With pd tied low at power-up, the power-down controller starts in a random state
       and may raise ready before the bias lines have settled.
     - high
     - The controller gets a reset input, or pd must be high until the supply is valid,
       and unused states return to power-down.
     - Not built yet: the controller is on the pending list with this rule.
