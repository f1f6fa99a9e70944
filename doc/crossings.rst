Corner crossings
================

The sign-off corners pair slow transistors with wcs passives and fast transistors with bcs
passives. The specification's ranges also allow the crossings below, so each block's
shortest bench was run once at each of them, outside CI. The corners are defined in
benches/crossings.toml beside the sign-off corners, and the runs are made by

.. code-block:: sh

   make crossings

which runs ``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` for each
bench and corner and keeps each log, exit status and run folder in build/crossings. The
target fails where a run exits non-zero with a row that was not judged (a missed row also
gives exit 1 and does not count), and where a log has no figures. channel_nyq joins the
benches there, on the extracted core. Its figures at the crossings are not recorded here
yet, because it has not been run at them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ff_cold_hv
     - ff
     - 1.26 V
     - -40 C
     - bcs
   * - ff_hot_lv
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs

Block benches
-------------

The clock generator, switch and follower benches run on their leaf schematics, with the
follower at its final sizes (six Mi units and the bias diodes at 0.85 of a unit).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold_hv
     - ff_hot_lv
     - ss_cold_bcs
     - ff_hot_wcs
   * - clock gap, trk falling to hld rising (clkgen)
     - at least 30 ps
     - 56.7 ps
     - 70.4 ps
     - 104.3 ps
     - 60.6 ps
   * - clock gap, hld falling to trk rising (clkgen)
     - at least 30 ps
     - 87.0 ps
     - 110.7 ps
     - 152.3 ps
     - 94.1 ps
   * - falling clock edge to the switch opening (clkgen)
     -
     - 101 ps
     - 118 ps
     - 178 ps
     - 104 ps
   * - clock generator stress margin (clkgen)
     - at least 0 mV
     - -14.6 mV
     - -9.5 mV
     - -27.1 mV
     - -12.4 mV
   * - switch stress margin (bootswitch)
     - at least 0 mV
     - 14.7 mV
     - 17.3 mV
     - 13.3 mV
     - 15.1 mV
   * - switch gate in hold (bootswitch)
     - at most 50 mV
     - 3.6 mV
     - 15.7 mV
     - 18.8 mV
     - 8.3 mV
   * - switch Vgs at the top of the range (bootswitch)
     -
     - 1.101 V
     - 0.992 V
     - 1.004 V
     - 1.121 V
   * - pedestal (bootswitch)
     -
     - -12.0 mV
     - -9.9 mV
     - -8.9 mV
     - -11.4 mV
   * - Mi headroom (follower)
     - at least 0 mV
     - 262 mV
     - 165 mV
     - 29 mV
     - 281 mV
   * - Mk headroom (follower)
     - at least 0 mV
     - 77 mV
     - 23 mV
     - 93 mV
     - 30 mV
   * - follower HD3 at 242.1875 MHz, full scale (follower)
     -
     - -84.2 dBc
     - -76.0 dBc
     - -65.4 dBc
     - -79.5 dBc
   * - Mp gate capacitance (follower)
     - at most 150 fF
     - 149.2 fF
     - 143.7 fF
     - 139.5 fF
     - 144.0 fF
   * - Mn's least current over its bias (follower)
     - at least 0.2
     - 0.79
     - 0.81
     - 0.78
     - 0.81

Every block works at every crossing. The clock generator's stress margin is negative
there as at the sign-off corners, with the same worst devices, so it adds no new case to
the open stress rows. Mk's headroom is least at ff_hot_lv (23 mV), where the low supply
and the fast NMOS put d lowest, and Mi's at ss_cold_bcs (29 mV), which is the same as
ss_cold because the follower has no passives. Mp's gate capacitance comes within 1 fF
of its limit at ff_cold_hv. The clock gap rows at
fast transistors, 1.26 V and -40 C are kept in the sign-off configuration
(clock_gap_fall_fast_cold and clock_gap_rise_fast_cold).

The clkgen rows above come from a second run after the clock generator's pd_n pull-down
(Mpdn) was widened from 2 to 12 um for the power-down controller. Its gaps, switch
opening and stress are the same as before to the digit shown, except the stress margin at
ff_hot_lv, which moved from -9.8 to -9.5 mV. The channel's bias wake-up (wake bench) takes
22.7 ns at ss_cold_bcs, against 24.6 ns at ss_hot, which sets the controller's wait
(README).

Drawn core and channel
----------------------

core_bw runs th_core alone and track_bw the whole channel, both on the extracted core
with the n-well estimate beside it (Magic's netlist, before the benches moved to the merged
one).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold_hv
     - ff_hot_lv
     - ss_cold_bcs
     - ff_hot_wcs
   * - th_core bandwidth (core_bw)
     - at least 1.2 GHz
     - 1.82 GHz
     - 1.59 GHz
     - 1.79 GHz
     - 1.53 GHz
   * - channel bandwidth (track_bw)
     - at least 1.2 GHz
     - 1.87 GHz
     - 1.61 GHz
     - 1.78 GHz
     - 1.55 GHz
   * - channel peaking (track_bw)
     - at most 1 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB

Both bandwidths are lowest at ss_hot, a sign-off corner (README).
