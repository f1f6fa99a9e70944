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
gives exit 1 and does not count), and where a log has no figures. channel_nyq and
channel_stress join the benches there, on the extracted core. The figures below come from
one such run of the design as signed off, with the 25 fF MIM on the clock generator's hldb
(exit 0).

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

The clock generator, switch and follower benches run on their leaf schematics. The switch
bench is driven by the clock generator.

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
     - 57.8 ps
     - 71.6 ps
     - 106.6 ps
     - 61.4 ps
   * - clock gap, hld falling to trk rising (clkgen)
     - at least 30 ps
     - 173.4 ps
     - 222.9 ps
     - 301.9 ps
     - 197.9 ps
   * - falling clock edge to the switch opening (clkgen)
     -
     - 114 ps
     - 137 ps
     - 198 ps
     - 123 ps
   * - fall of the switch gate, 90 to 10% (clkgen)
     -
     - 26 ps
     - 36 ps
     - 32 ps
     - 33 ps
   * - stress margin of the clock generator and both switches, pd from a 30 ps source (clkgen)
     -
     - -25.7 mV
     - -26.5 mV
     - -53.9 mV
     - -23.1 mV
   * - switch stress margin (bootswitch)
     - at least 0 mV
     - 4.3 mV
     - 9.0 mV
     - -12.8 mV
     - 4.1 mV
   * - switch gate in hold (bootswitch)
     - at most 50 mV
     - 0.03 mV
     - 0.08 mV
     - 0.34 mV
     - 0.05 mV
   * - switch Vgs at the top of the range (bootswitch)
     -
     - 1.100 V
     - 0.993 V
     - 0.995 V
     - 1.115 V
   * - pedestal (bootswitch)
     -
     - -15.9 mV
     - -12.6 mV
     - -7.1 mV
     - -14.5 mV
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

Every block works at every crossing. The switch's own stress margin is missed at
ss_cold_bcs as at ss_cold, by the same device (Msp, smp below ground as trk falls), where
the leaf schematic has none of the wire that smp carries in the drawn core; the row stands
open in signoff/pending. The clock bench's stress figure comes from its pd edge, driven
from a 30 ps source, at the ties of the clock generator's stack nodes (README, clock path);
it has no row, and the powerdown bench meets its rows at the sign-off corners. Mk's
headroom is least at ff_hot_lv (23 mV), where the low supply and the fast NMOS put d
lowest, and Mi's at ss_cold_bcs (29 mV), the same as ss_cold, because the follower has no
passives. Mp's gate capacitance comes within 1 fF of its limit at ff_cold_hv. The clock
gap rows at fast transistors, 1.26 V and -40 C are kept in the sign-off configuration
(clock_gap_fall_fast_cold and clock_gap_rise_fast_cold).

Drawn core and channel
----------------------

core_bw runs th_core alone, and track_bw, channel_nyq and channel_stress the whole
channel, on the extracted core with parallel fingers merged and the n-well estimate beside
it. channel_stress reads every device of the running channel with 1 ps steps, which
resolve the peaks that the clock edges leave on the clock generator's nodes.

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
     - 1.69 GHz
     - 1.48 GHz
     - 1.65 GHz
     - 1.41 GHz
   * - channel bandwidth (track_bw)
     - at least 1.2 GHz
     - 1.72 GHz
     - 1.49 GHz
     - 1.66 GHz
     - 1.43 GHz
   * - channel peaking (track_bw)
     - at most 1 dB
     - 0 dB
     - 0 dB
     - 0 dB
     - 0 dB
   * - SFDR at 242.1875 MHz (channel_nyq)
     - at least 56 dBc
     - 73.6 dBc
     - 72.6 dBc
     - 67.6 dBc
     - 74.0 dBc
   * - hold settling (channel_nyq)
     - at most 1 mV
     - 0.09 mV
     - 0.26 mV
     - 0.47 mV
     - 0.26 mV
   * - stress margin, every device (channel_nyq)
     - at least 0 mV
     - 3.8 mV
     - 9.4 mV
     - 1.0 mV
     - 5.2 mV
   * - stress margin, switches, dummies, followers (channel_nyq)
     - at least 0 mV
     - 3.8 mV
     - 9.5 mV
     - 1.0 mV
     - 5.2 mV
   * - stress margin, every device, 1 ps steps (channel_stress)
     - at least 0 mV
     - 3.2 mV
     - 9.1 mV
     - 0.4 mV
     - 5.3 mV
   * - switch Vgs at the sampling instant (channel_nyq)
     -
     - 1.069 to 1.084 V
     - 0.957 to 0.979 V
     - 0.953 to 0.982 V
     - 1.085 to 1.104 V

The bandwidths are lowest at ss_hot, a sign-off corner (README). SFDR at ss_cold_bcs
(67.6 dBc) is below the 68 dBc that the clock path was rebuilt for, and ss_cold reads
68.1 dBc. The follower's third harmonic sets both (datasheet, error budget).

The running channel keeps every device within its limit at every crossing. Its least
margin with 1 ps steps is 0.4 mV at ss_cold_bcs, where the rise of x and zm at the falling
clock edge lifts trk to 1.190 V just before it falls (Mtbk in the clock generator,
gate-source, and Msn in the switch, gate-drain). Before the clock generator had its MIM on
hldb, hldb's rise at each rising clock edge lifted x to 1.189 V there, and Mtkp read
1.2 mV past the limit (design failure notes).

The powerdown bench is not part of these runs. Run once at ss_cold_bcs on the extracted
core, it misses its stress rows by 0.21 mV. Mc of the n-side switch reaches a gate-drain
voltage of 1.190 V just after trk rises in the first track phase after a wake. It reads
the same without the MIM on hldb, and it stands in signoff/pending (`signoff sim
benches/crossings.toml powerdown --corner ss_cold_bcs --samples 0`).
