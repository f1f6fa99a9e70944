Design review
=============

The channel plan was reviewed before design work by reviewers who read only the
specification, the plan and the locked limits, and who worked concrete cases by hand. A
second review of the plan added case P1. R13 was found by measuring the first-cut channel
against a plain follower. The new clock generator's structure was reviewed before it was
built on, apart from its design, by working its cases by hand and by ngspice runs of a
copy rebuilt from its written structure (C1 to C5). The power-down controller's planned
structure was reviewed the same way before its RTL was written, with an Icarus sketch of the
state machine and ngspice runs of the clock generator driven from a kit flip-flop and
inverter (D1 to D4). R14 to R18 came from a review of the finished channel: the
extracted core at every corner, its waveforms, the project's own model, and probes on
copies of the clock generator and the follower. The clock path rebuilt for R14 and R15 was reviewed twice
by reviewers who had no part in it: its first cut (K1 to K8), by ngspice runs of the
channel, the switch and clock benches and decks of their own, and its final sizes (K9 to
K11, and K1 to K7 again) on the extracted channel at every corner and crossing. The table keeps each finding, the fix taken, and the bench or run that shows it, with the run named in the last
column and the netlist (schematic or extracted core) it ran on.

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
     - With the rebuilt clock path the bottom plate's ground path is switched by smp and
       the switch's own x. In the channel, on the extracted core, the rows stress and
       stress_core are met at every corner (least 2.1 mV at ss_cold), and so are the
       powerdown bench's, which asserts pd in mid-track with the input at the top of its
       range and releases it in mid-hold (least 2.3 mV). Bootswitch bench, row
       switch_stress, 1 ps steps across the edge at 0.5 Vpp and 10% over range, driven by
       the clock generator: open at ss_cold (-12.3 mV on smp, K2 and K4) and ff_hot
       (-0.6 mV on Mbg2, the bottom plate below ground as g falls). CI run of 65637a3.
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
       areas, and the drawn core is extracted with its wiring. A 40 fF n-well estimate
       stands beside each output, because the extraction gives a well no capacitance.
     - track_bw at every corner on the extracted core, rows bandwidth and stability: met,
       at least 1.47 GHz (ss_hot) with no peaking. th_core's own core_bandwidth row: met,
       at least 1.36 GHz (ss_hot). The follower bench prints the capacitance that each
       follower device puts on the output (intrinsic, overlap and junction terms) and
       Mp's gate capacitance.
   * - R4
     - A large Mp drags the floating sample while the follower recovers in hold.
     - high
     - Mp's whole gate capacitance stays under Cs/3 (row mp_gate_capacitance).
     - channel_nyq row function (hold_settle_mv) at every corner on the extracted core:
       met, at most 0.78 mV (ss_hot). sample_settle_mv, the drift of v(sp) - v(sn) over
       the same window, is at most 0.22 mV. Row function_mismatch runs eight mismatch
       samples at tt.
   * - R5
     - Mn carries the output's displacement current; at too low a bias d stops tracking.
     - high
     - Mn biased near 0.85 mA at tt, more than ten times the peak displacement current of
       the loaded output at 242 MHz.
     - Follower bench row mn_current_range at every corner and crossing: met, Mn's least
       current at full scale is at least 0.76 of its bias. The extracted core renumbers
       its devices, so the channel no longer prints Mn's current.
   * - R6
     - A large pedestal takes the held node near 15 mV at the bottom of the range, where d
       leaves Mk no headroom.
     - medium
     - Half-size charge dummies, gated by hld so that they act after the switch is off.
       Mn is wide (160 um) so that its Vgs stays low and d high enough.
     - Rows headroom_mi and headroom_mk, from the follower bench's sweep of the input from
       0.055 to 0.35 V at every corner: met. They moved there from channel_nyq because the
       extracted core renumbers its devices. At the crossings the least is 29 mV for Mi
       (ss, -40 C) and 23 mV for Mk (ff, 85 C, 1.14 V), from the corner crossings. channel_nyq
       prints Mi's least Vsd and Mk's least Vds over the record. The pedestal is -9 to
       -12 mV (bootswitch bench).
   * - R7
     - Off-switch leakage at ff_hot droops the held node, more at low held voltage, which
       makes an odd-order spur.
     - medium
     - Switch at L 0.15 um; droop measured against held voltage.
     - Bootswitch bench prints droop at 15, 60 and 150 mV held, and the model bench the
       droop's share of HD3 at 242.1875 MHz, -97 to -114 dBc. channel_nyq on the
       extracted core gives 74.7 dBc at ff_hot and 67.5 dBc at ss_cold, the lowest (CI run
       of 65637a3).
   * - R8
     - The bias lines recover slowly from power-down, so records start with low follower
       currents.
     - medium
     - The wake-up wait of the power-down controller comes from a transistor run.
     - The wake bench (whole channel, extracted core, clock parked) gives vbp, vbn and
       both outputs within 1 mV of their final values at most 24.62 ns after the bias is
       turned on (ss_hot), so WAKE_CYCLES is 25. In the powerdown bench (extracted core,
       four corners) bias_en leads clk_en by 51.0 ns (row powerdown_bias_lead) and the
       first held sample after ready is within 0.64 mV of a settled one (row
       powerdown_first_sample, worst at ss_hot).
   * - R9
     - About 37 channel runs at 10 core-minutes overrun CI.
     - medium
     - A channel run must take at most 4 core-minutes; offset runs four held samples.
     - On the schematic a channel_nyq run took 1.6 core-minutes. On Magic's netlist of
       the extracted core, whose 550 devices are each finger of the drawn units, it took
       8 to 14. With parallel fingers merged (design failure notes) it takes 1.8, and a
       whole CI run 15 minutes (README).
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
     - noise bench on the extracted core, row noise_operating_point (Vgs error at most
       10 mV) at 27 and 85 C: met, 0.77 mV at 85 C. Row noise_switch_on checks that the
       tie reaches the extracted gate nets (switch Vgs at least 0.9 V): met, 1.04 V.
   * - R12
     - Charge sharing on the boost capacitor lowers Vgs at the top of the input range.
     - low
     - Boost capacitor 1.4 pF.
     - channel_nyq prints switch_vgs_min and switch_vgs_max at every corner: on the
       extracted core 0.956 V (ss_hot) to 1.082 V (ff_hot), at least 0.84 VDD, where wire
       on the boosted nodes shares the boost charge (K10). The bootswitch bench, now driven by
       the clock generator, gives at least 0.84 VDD (ss_hot). Row switch_vgs_top
       (switch_drive bench, schematic) holds the Vgs late in track at 0.325 V to at least
       0.85 VDD: met, least 0.852 VDD at ff_hot (CI run of 65637a3). The model bench measures Vgs against input on the extracted
       core and takes the model's Ron at it.
   * - R13
     - With a plain PMOS follower in its place, the first-cut channel gave 4 dB more SFDR
       and a tenth of the hold settling. After each sampling edge node d undershoots and
       recovers slowly, which leaves a residue at the sub-ADC instant.
     - high
     - Mn at L 0.3 um and W 160 um, so d's time constant falls from about 140 ps to well
       under 100 ps, with six Mi and thirteen Mk units near 118 uA each.
     - follower_compare bench at every corner: rows follower_gain_advantage (ratio 1.035
       to 1.037) and follower_cin_advantage (33 to 36 fF) met, row
       follower_hd3_advantage open (-0.4, -3.3, -3.4 and -2.1 dB at tt, ss_cold, ss_hot
       and ff_hot with the follower current that the drawn core needs), schematic. d
       follows the output at 0.79 to 0.81 with 4.5 to 5.8 degrees of lag. channel_nyq row
       function: met on the extracted core.
   * - R14
     - On the extracted channel at every corner the sampling instant follows the input
       level, with a curvature of 90 to 109 ps/V² (the model's aperture term), and that term
       alone limits HD3 at 242.1875 MHz to about -64 to -65 dBc. trkb comes from x through
       a pass gate and rises over about 250 ps, so g falls slowly and the instant at which
       the switch opens moves with the input through its body effect.
     - high
     - The clock path is rebuilt around one fast turn-off edge: g falls in about 50 ps or
       less, driven at a fanout near 3 by a stage whose own input edge is soft, and every
       other clock edge is soft. The bootswitch's loop devices do not depend on trk's fast
       edge. The model bench measures the error budget.
     - model bench at every corner on the extracted core: the aperture curvature and each
       term's share of HD3 at 242.1875 MHz (datasheet, error budget). channel_nyq
       sfdr_dbc, extracted core: 71.2, 67.5, 76.0 and 74.7 dBc at tt, ss_cold, ss_hot and
       ff_hot, with the follower's third harmonic now the largest term at the slow
       corners. The switch gate falls in 31 to 39 ps (clkgen bench g_fall_ps), and the
       rebuilt path was reviewed twice (K1 to K11). CI run named in the README.
   * - R15
     - At ss_cold on the extracted channel the clock generator's devices pass the stress
       limit: Mtkn and Mztn by 26.5 mV (trk overshoots at the sampling edge), Mzt by
       24.8 mV, Mxhn by 22.6 mV (xs1 dips 77 mV below ground as clk falls), and Mxc, Mxh,
       Mxp and Mtbn by 12.7 mV (x dips 61 mV below ground). The x and xs1 kicks come
       straight from the 30 ps bench clock through Mxc and Mxcn.
     - high
     - As R14. A stack node that a fast gate couples into gets a capacitor or a
       precharge, and the first stage behind the bench clock keeps the kick on its output
       under budget by its load. The clock generator's stack nodes take the clk edge on
       the rail side, x and zm carry kit MIMs, and the switch's turn-on is widened. The
       follower current could not pay for the later sampling instant: Mi's headroom sets
       it (design failure notes), so the sizes were chosen for hold settling.
     - channel_nyq and powerdown stress rows (every device and core) at every corner:
       met, least margin 2.1 mV (ss_cold, channel_nyq) and 2.3 mV (ss_cold, powerdown),
       CI run named in the README. channel_nyq at the four crossings: least margin 0.4 mV
       at ss, -40 C with bcs passives (doc/crossings.rst). Clock gap rows at ff, -40 C and
       1.26 V: 57.8 and 168 ps. The switch's own bench row is open (K2, K4).
   * - R16
     - No sizing of Mi, Mp, Mn, Mk or the follower current, about 70 of them at four
       corners with the same Mi and Mp in all three followers, makes the enhanced
       follower's HD3 at 242.1875 MHz win at every corner. Mi four times wider wins at the
       slow corners but loses 3 to 10 dB at tt and ff_hot, and in the channel takes hold
       settling from 0.09 to 2.14 mV through its drain capacitance on out (schematic).
     - medium
     - None for the row. At 1.14 V the PMOS current source, near 0.2 V of Vsd at the top
       of the range, sets both followers' HD3, and a source with low output conductance
       there that adds no capacitance on out would be needed. The row stays open with this
       analysis, and the datasheet states what the technique gives in this design.
     - follower_compare at every corner (`signoff sim signoff/haylock.toml
       follower_compare --corner CORNER`, schematic): row follower_hd3_advantage open at
       -0.4, -3.3, -3.4 and -2.1 dB at tt, ss_cold, ss_hot and ff_hot. With an ideal
       current source in Mi's place, printed beside them as a bench-side reference, the
       enhanced follower reads -95.7, -121.0, -90.9 and -83.4 dBc against the plain
       one's -88.2, -90.6, -89.3 and -84.3 dBc, ahead at the first three corners and
       1.0 dB behind at ff_hot.
   * - R17
     - The drawn core's wire is large: out 94 to 98 fF, d 126 to 128 fF, sp and sn 74 to
       76 fF, trk 61 fF, on a 34,082 um2 core whose devices sit as islands joined by
       full-width trunks. Hold settling at ss_hot went from 0.29 mV (schematic) to
       0.80 mV (extracted), and the worst SFDR from 64.7 to 63.3 dBc.
     - medium
     - A compact redraw with a wire budget per net (out and d 40 fF, sp and sn 30 fF, trk
       and trkb 30 fF) in about half the area. This is a later drawing step.
     - The extracted wire table in the README against these budgets, and channel_nyq
       hold_settle_mv on the extracted core: open, the core is not redrawn yet.
   * - R18
     - Read in the controller, the flow and the model: the logic bench's reference took
       its wait from the RTL, so a wrong WAKE_CYCLES passed it; the flow printed slew and
       capacitance violations that no row judged, and counted neither antenna violations
       nor unconstrained endpoints; ready's output constraint left the receiver no setup
       time at the sub-ADC point; `make crossings` dropped signoff's exit status; the
       model reads about 10 dB optimistic at 23.4375 MHz with no row on it; and the
       documents disagreed on ready's latency, the clk_en bound, when ready falls, and
       unused states.
     - medium
     - The reference model keeps its own wait of 25 cycles, and the planted fault
       wake_cycles_rounded_down sets WAKE_CYCLES to 24. Rows logic_max_slew,
       logic_max_capacitance, logic_unconstrained and logic_antenna judge counts that
       flow/run must print. ready comes from its own falling-edge register, bounded to
       0.75 ns after the falling edge for 0.2 ns of receiver setup. `make crossings`
       keeps each run's exit status and runs channel_nyq. The claim that unused states
       return to OFF is dropped (README, power-down controller).
     - Logic bench (`signoff sim signoff/haylock.toml logic`): failures = 0 on the RTL,
       2601 on a copy with wake_cycles_rounded_down applied, where the old bench counted
       none. Flow (`signoff sim signoff/haylock.toml flow`): all four counts 0, setup
       slack +0.008 ns, ready 0.10 ns inside its bound. `make crossings` on follower at
       ff_hot_lv passes, fails on a copy whose follower deck names a missing cell, and
       passes on a copy where a row is missed. For the model, a term for what track
       leaves of the previous sample, a term that grows with frequency, the dc levels
       taken after the bias lines settle, and row model_agreement_low at 23.4375 MHz: the
       model is within 1.49 dB at 242.1875 MHz and 0.27 dB at 23.4375 MHz at every corner
       (model bench, CI run of 65637a3).
   * - K1
     - First cut of the rebuilt clock path: hold settling at ss_hot 1.42 mV on the
       schematic (0.29 mV before), because hld's weakened pull-up left hld at 1.06 V at
       mid-hold and both held nodes moved with it.
     - high
     - hld's pull-up back at 20, 20 and 32 um (design failure notes, "hld rose too slowly
       for the hold window"), and the clock generator's sizes chosen for hold settling.
     - channel_nyq row function at every corner on the extracted core: met, worst at
       ss_hot (CI run, README). Second review: 0.915 mV at ss_hot, 0.09 to 0.46 mV at the
       crossings, on the final sizes less the power-down ties.
   * - K2
     - The switch bench's source phases kept a 60 ps gap from trk to hld while the new
       switch opens 60 to 80 ps after trk, so its gate-in-hold row read 0.2 to 0.96 V at
       three corners, and its hand-written device list still named trkb on Mgp and Mbg2
       and lacked Msp and Msn.
     - high
     - The switch bench is driven by the clock generator from the 30 ps bench clock, with
       the other side's switch and the channel's wire on the phases. The device list
       follows the switch.
     - bootswitch bench, rows switch_gate_in_hold (met, at most 0.54 mV) and
       switch_stress (open at ss_cold, where the leaf schematic has no wire on smp; see
       signoff/pending and the design failure notes), every corner, CI run.
   * - K3
     - In power-down, with clk still running, the clk stack nodes zn and xs2 floated and
       each falling clk edge kicked them 160 to 240 mV below ground (Mzpn 1.33 V at
       ss_cold; powerdown_stress -144.8 mV on the schematic).
     - high
     - Ties gated by pd on xs2 and zn, first 1 um (still -52 to -82 mV, second review),
       now 4 um, so they hold from pd's own edge.
     - powerdown bench, rows powerdown_stress and powerdown_stress_core, every corner:
       met (CI run). ff, -40 C, 1.26 V on the powerdown bench: +3.8 mV (trial run on the
       final sizes, extracted core).
   * - K4
     - Device stress with the clock running missed at every corner and crossing on the
       first cut: x 47 mV above VDD at the clk rise with Mxh at 8 um, smp 57 mV below
       ground as trk falls.
     - high
     - x carries a 75 fF kit MIM, Mxh is 20 um, hldb's pull-up 18 um, Msn 5 um, and the
       extracted core's 30 fF on smp takes the rest of smp's kick (design failure notes).
     - channel_nyq rows stress and stress_core, every corner: met (CI run). At the four
       crossings on the final sizes: least margin +0.3 mV at ss, -40 C with bcs passives
       (channel_nyq, extracted core, run before the CI run).
   * - K5
     - Worst-corner SFDR on the first cut: 62.7 dBc at ss_cold on the schematic, the held
       node's and the follower's third harmonics adding.
     - medium
     - The switch's turn-on widened (Mk, Mkc 4 um, pass device 16 um), so Vgs settles
       within the track phase at ss_cold.
     - channel_nyq sfdr_dbc at every corner (CI run): at least 67.5 dBc at ss_cold, so the
       68 dBc target is missed there and at ss, -40 C with bcs passives (67.3 dBc).
   * - K6
     - At the top of the range the switch's x rises, and the bottom plate's ground path
       starts to conduct, 19 to 47 ps before the switch has opened, while Mx (gate g)
       still joins x to the bottom plate.
     - low
     - None. The early rise of x is what grounds the bottom plate fast enough for the top
       plate to follow g (R1); with Mxp never on, Mbg2 reached 73 mV past the limit.
     - Sampling-instant curvature stays within its 30 ps/V^2 budget at every corner but tt
       (model bench aperture_curvature_ps_per_v2, CI run).
   * - K7
     - Before g falls, the bottom plate is pushed 16 to 51 mV above the input (36 to 76 mV
       on the first cut), first by trkb's kick through Ck and now mostly by Mxp lifting x.
     - low
     - trkb now crosses mid-rail 47 to 99 ps after smp, which removed the race with Ck.
       The remaining push is the same as K6's.
     - As K6. No row fails.
   * - K8
     - The clock bench's own stress list named removed devices (Mxk, Mzk) and old stack
       terminals and printed -163 mV on a device that no longer existed.
     - low
     - The clock bench reads device stress from the netlist, over the clock generator and
       both switches (`haylock.post stress`).
     - clkgen bench stress_margin_mv at every corner (CI run); no row yet, until the
       clock generator is drawn.
   * - K9
     - xs1 sits between two devices that are both off in power-down, and pd_n's fall
       kicked it 40 to 106 mV below ground (Mxhn 82 mV past the limit at ff, -40 C,
       1.26 V).
     - high
     - A 4 um tie gated by pd on xs1, as on xs2 and zn. A 5 by 5 um MIM on xs1 as well
       cost 0.1 mV of hold settling at ss_hot and was not kept.
     - powerdown bench, row powerdown_stress: met at every corner (CI run) and at ff,
       -40 C, 1.26 V (+3.8 mV, trial run on the final sizes).
   * - K10
     - On the extracted channel the switch's Vgs at the top of the range is 0.836 to 0.848
       VDD at five corners and crossings, under the 0.85 VDD the boost capacitor is
       sized for, while the switch_drive bench (schematic) reads at least 0.852.
     - low
     - None yet. Part of it is the boost capacitor not fully recharged at the end of
       hold (top to bottom plate 0.974 VDD at ss_hot). No row judges the channel's
       figure.
     - channel_nyq switch_vgs_min and the switch_drive row switch_vgs_top (CI run).
   * - K11
     - hld crosses mid-rail only 5 to 22 ps after the switch opens, and at the bottom of
       the range the charge dummy starts to conduct up to 9.8 ps before the switch opens
       (ff_hot, extracted channel).
     - low
     - None. Delaying hld by 30 ps cut the curvature from 12.4 to 6.2 ps/V^2 in a block
       probe but would cost hold settling at ss_hot, which has 0.07 mV of margin.
     - channel_nyq hold_settle_mv and the model bench's pedestal terms (CI run). No row
       fails.
   * - K12
     - Review of the hldb MIM found no new fault. The powerdown bench at ss_cold_bcs misses
       stress by 0.2 mV (switch Mc, first track after wake), with or without it.
     - low
     - None yet.
     - signoff/pending. powerdown at ss_cold_bcs, extracted core, outside CI.
   * - C1
     - In power-down the 1 um ties held the clk stack nodes of x and z at VDD while the
       clk NMOS gates rose, so at every clk rise in power-down the stack node reached VDD +
       304 mV and x's pd NMOS was 237 to 263 mV over its limit at every corner.
     - high
     - Each clk stack node is tied high by a 4 um PMOS with a 12 by 12 um kit MIM
       capacitor that takes the clk edge. The worst stack node in power-down fell from 313
       to 64 mV past the rail (clkgen bench, tt).
     - powerdown bench, row powerdown_stress, every corner: open, set by the clock
       generator's running edges as in the stress row. pd released in mid-track at
       ff_hot (a copy of the cell, not a bench) takes xs1 227 mV below ground, which no
       bench covers yet.
   * - C2
     - In power-down hld was held only by an 8 um pd PMOS in series with the trk PMOS
       while clk coupled into it, so it reached VDD + 52 mV and overstressed the switch's
       Mch by 2 to 4 mV.
     - medium
     - The pd PMOS on hld (Mzp) widened to 20 um, and the pd_n pull-up (Mpdp) to 20 um so
       that pd_n and zn settle before the first clock rise after a release.
     - powerdown bench: the core's own margin is +8.9 mV at tt on the schematic.
   * - C3
     - In normal running the clock generator misses the stress limit at every corner,
       at the trk and hldb inverters, z's trk device and x's hldb device, where inputs
       overshoot as their outputs undershoot.
     - medium
     - No sizing brought every net within 25 mV without a later sampling instant
       (failure notes, third attempt).
     - channel_nyq rows stress and stress_core, clkgen bench stress_margin_mv, every
       corner and crossing: open.
   * - C4
     - trkb's 10-90% edge through the pass gate is 161 ps at tt against 40 ps in the old
       cell, and trkb led trk by 0.2 to 1.4 ps at the corners.
     - medium
     - A separate trkb inverter with a 40 to 55 ps edge and trk 28 to 40 ps ahead was
       built and measured, but it was no better on stress, so the pass gate stays. The
       switch's opening, which the channel sees, is within 7 ps of the old cell.
     - clkgen bench prints sample_delay_ps (falling clk to the switch gate through vin +
       0.5 V): 135 ps at tt, 180 ps at ss_cold, 181 ps at ss_hot, 103 ps at ff_hot.
   * - C5
     - Wider devices on the pass gate's discharge path reach full Vgs 28 to 40 ps sooner
       but open the switch 6 to 10 ps later and lose 15 mV of Vgs.
     - medium
     - Not taken. The switch is unchanged.
     - bootswitch bench (Vgs, gate in hold, stress) at every corner and crossing.
   * - P1
     - With pd tied low at power-up, the power-down controller starts in a random state
       and may raise ready before the bias lines have settled.
     - high
     - The controller gets a reset input, or pd must be high until the supply is valid,
       and unused states return to power-down.
     - pdctl has an asynchronous reset, rst_n, on every register, which must be held low
       until the supply is valid. The return of unused states is not built: the RTL's
       state uses all four codes of its two bits, a wake count past the wait (never
       reached from reset) only lengthens the wait, and no test drives an upset register.
       The powerdown bench (extracted core, four corners) powers up in reset with pd high,
       lowers pd during reset and releases rst_n. The controller's outputs stay low in
       reset, bias_en rises first, clk_en 51.0 ns later and ready one cycle after that,
       59.0 ns at most after the release (row powerdown_ready, CI run of 65637a3).
   * - D1
     - clkgen's own pd_n falls through a 2 um device into about 150 fF and takes 0.6 to
       0.7 ns. With clk_en registered on the falling clock edge (kit flip-flop and inverter
       at ss, 1.14 V), pd_n is below 0.3 V only 1.15 to 1.21 ns after that edge, past the
       next rising edge, so hld sags to 0.80 V there, and a later edge gives a runt track
       phase that ends in a sampling edge at a random time.
     - medium
     - First taken: clk_en fell on a rising edge, so the clock parked within that track
       phase. The powerdown bench then showed pd_n half way at that cycle's sampling edge
       at the slow corners, which added stress (-42.7 mV at ss_cold, design failure notes).
       Now the review's other fix: Mpdn in clkgen is 12 um, so pd_n settles within the
       hold phase, and clk_en comes from one falling-edge register, so the clock is parked
       and released only in hold.
     - powerdown bench (extracted core), controller outputs 0.6 ns after their edge with a
       100 ps ramp, sg13g2_inv_4 on each pd pin: park margin 50.1, 12.3 and 90.0 mV and
       first track phase 0.998, 0.997 and 1.000 of a running one at ss_cold, ss_hot and
       ff_hot, and no stress beyond the running clock's. With clk_en crossing mid-rail
       0.70 ns after the edge the park margin is -35.7 mV at ss_hot, and with 0.75 ns
       -56.4 mV at ss_cold (copies of the bench with the logic model's delay raised),
       which sets the flow's bound on clk_en at 0.65 ns after the falling edge.
   * - D2
     - A synchroniser that clears to 0 with the other registers starts a wake when rst_n
       is released with pd high: bias_en pulses high for two cycles.
     - low
     - The synchroniser resets to the power-down value.
     - Reset test in the logic bench (`signoff sim signoff/haylock.toml logic`): rst_n
       released in the high and in the low clock phase with pd held high for 2 x
       WAKE_CYCLES cycles after it, every output compared with the reference model and
       required low: reset_mismatches = 0. In a scratch copy whose synchroniser clears to
       0, the same test counts 204 mismatches.
   * - D3
     - A reset test that starts rst_n low at time zero sees no reset edge in Icarus, so a
       correct controller shows unknown outputs until the first falling clock edge.
     - low
     - The reset test starts rst_n high and pulls it low after time zero.
     - Reset test in the logic bench: rst_n starts high and falls at 0.4 or 1.4 ns in six
       sequences, and every output is sampled every 0.1 ns from that fall. Row logic_reset
       met, unknown_outputs = 0 (`signoff sim signoff/haylock.toml logic`). Started with
       rst_n low at time zero, the same test counts 72 unknown samples on the same
       controller.
   * - D4
     - The wake wait was estimated from the typical bias settling. The worst figure is at
       the ss_cold_bcs crossing (follower bench, 20.9 ns), and twice that is 21 cycles.
     - low
     - WAKE_CYCLES is twice the worst wake-up of the channel over the corners and crossings.
     - wake bench on the channel (extracted core) at the four corners and at ss_cold_bcs:
       24.62 ns at ss_hot is the worst, against 22.68 ns at ss_cold_bcs, so WAKE_CYCLES
       is 25, the RTL's default. Row powerdown_bias_lead holds the
       wait at 49.3 ns or more.
   * - D5
     - Found by the flow, not by the review: clk_en as the AND of a rising-edge and a
       falling-edge register reached the port 0.82 ns after the falling edge at the kit's
       slow Liberty corner (clock tree 0.30, flip-flop 0.27, and2 0.24 ns).
     - medium
     - clk_en comes straight from one falling-edge register (with D1's final fix), and the
       SDC loads each output with the kit cell beside the controller, as the powerdown
       bench places it.
     - `signoff sim signoff/haylock.toml flow`: setup slack +0.008 ns at the slow corner
       and +0.374 ns at the fast one, hold slack +0.124 ns, no route violation.
   * - D6
     - With no wire, clock edges pull pd_clk below ground, overstressing the clock
       generator's pd input at ff_hot.
     - low
     - The documents name 20 fF on each pd line.
     - powerdown bench, 20 fF each, row powerdown_stress, extracted core, CI run: met.
