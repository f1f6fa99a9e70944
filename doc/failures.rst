Design failures
===============

Each failure met while the first-cut channel was designed, with its cause and the fix.
Figures come from the schematic block benches named in each entry, run at the corner given.

Bias copy carried too much current
----------------------------------
The first bias cell fed the vbp diode from a plain NMOS copy of the vbn diode. The copy's
drain sat 0.3 to 0.45 V above the diode's, so channel-length modulation made it carry 9 to
33% too much. Mn's bias is Mk's current less Mi's, so it fell to 100 to 150 uA and d
stopped tracking at full-scale slope (follower bench). The copy is now cascoded
(Mrefc and Mcopyc hold it at the diode's Vds) and all NMOS units are L 0.5 um.

Mi at L 0.2 um set the follower's distortion
--------------------------------------------
At ss_cold the follower's static HD3 was -62 dBc with Mi at L 0.2 um and -92 dBc with an
ideal current source in its place (follower bench). Mi's output conductance at the top of
the range, where its Vsd is near 0.19 V, was the cause. The kit's PMOS Vdsat does not fall
below about 0.11 to 0.14 V at these currents, so the plan's Vdsat under 0.1 V cannot be
had. Mi is now five 40 um units at L 0.3 um carrying 0.5 mA, and Mp was widened to 120 um
for a lower Vsg, which gives Mi back its headroom.

Mn's Vgs starved Mk at the bottom of the range
----------------------------------------------
Mn at the plan's size had a Vgs near 0.43 V at tt, which put d low enough to push Mk out of
saturation at the bottom of the input range at ff_hot (follower bench). Mn is now 80 um at
L 0.5 um, and Mk is nine units at L 0.5 um.

Mp's gate capacitance read low from the model
---------------------------------------------
The model's cgg leaves out the overlap capacitance, which is most of Mp's gate capacitance
at L 0.13 um (about 80 of 119 fF at W 100 um, from an AC measurement in the follower
bench). Mp is sized on its whole gate capacitance, which the bench prints as cgate_mp_ff.

Wide single-finger PMOS devices
-------------------------------
Single PMOS fingers of 20 um and wider showed a threshold up to 0.3 V higher than narrow
ones in the kit's model (follower bench at tt). Every device now uses fingers of 5 um or
less.

Power-down switches in the bias cell too small
----------------------------------------------
With pd high the reference source pushed iref 0.18 V above VDD through Mpark, and Mpass
dropped up to 0.19 V in operation (follower bench, ideal 100 uA source). Both were widened,
and iref now stays within 28 mV of VDD in power-down.

Clock non-overlap from the far outputs was too long
---------------------------------------------------
The first clock generator fed hldb and trkb back into its gates, which put the whole driver
chain inside the loop and gave gaps of 160 to 200 ps (clkgen bench, tt). Each gate now takes
the other gate's own output, which gives 64 to 72 ps at tt and at least 51 ps at ff, -40 C,
1.26 V.

Clock drivers need more power than planned
------------------------------------------
The kit's gates are slower than the hand estimate (an FO4 near 65 ps at tt), so 250 fF
outputs with edges near 50 ps need final inverters of 20 and 48 um. Four of them with their
crowbar current take 1.85 mW at tt (clkgen bench), against the plan's 0.5 mW line. The
channel's power row still holds. The edges of trk and hld stay at 56 to 61 ps at tt.
