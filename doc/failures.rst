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

Clock generator nodes overshoot the rails
-----------------------------------------
In the channel, the clock generator's internal node trk_n reaches 1.37 V at tt and 1.42 V
at ff_hot (channel_nyq, stress_margin_all_mv), and its outputs trkb and hldb overshoot by
about 50 mV, which takes the gate of the switch's pull-down (Mgp) 3 to 19 mV past
VDD + 50 mV (stress_margin_mv). The cross-coupled NAND gates hold their outputs with 1 um
PMOS devices while 28 to 56 um devices on the same node switch, so each clock edge couples
into a node that is barely held, and stack nodes float when their last gate turns off.
The final drivers add a Miller bump of 50 to 65 mV because their input edges are as fast
as 45 ps. This is not fixed yet, and the stress rows stay open. Two attempts are recorded:

1. Larger holding devices (8 to 44 um) and a reordered hold stack, on copies of the cell at
   tt (clkgen bench). Each change cleared the named node and moved the excursion to
   another node or stack, so the worst node stayed near 100 to 200 mV.
2. A redesign with holders sized against the devices that couple into them, clk at the
   output of each stack, keepers and kit MIM capacitors on the stack nodes. Its worst node
   fell to 70 to 91 mV over tt, ss_cold, ss_hot, ff_hot and ff, -40 C (clkgen bench), and
   in the channel the core's stress margin became positive (6.7 mV at tt, 7.4 mV at
   ss_hot). It was not taken: its gaps grew to 100 ps at tt, the sampling instant moved
   later, hold settling at tt rose to 1.04 mV against the 1 mV limit, and the channel's
   operating point failed at ss_cold.

Inverter chains on this kit show a kick of about 43 mV at fanout 3 and 32 mV at fanout 4,
and the first stage behind the 30 ps clock needs a fanout near 12 to stay under 40 mV.
Every node under VDD + 50 mV therefore needs internal edges near 90 ps, which costs
sampling delay that the hold settling row does not have at the slow corners. The next
attempt must trade these together, likely with a faster follower.

Hold settling at ss_hot
-----------------------
At ss_hot the held output still moves 1.57 mV between 0.5 ns and 0.95 ns after the
falling clock edge (channel_nyq), against the 1 mV limit, while it meets the limit at tt
(0.88 mV), ss_cold and ff_hot. The floating sample itself moves only 0.3 mV
(sample_settle_mv). The rest is the follower, which settles with a time constant near
110 ps at ss_hot from a tracking error of about 30 mV. More follower current helps but
costs headroom: six Mi units with twelve Mk units gave 1.35 mV at ss_hot before the
n-well estimate was added, and left Mk 26 mV of headroom. The row stays open for the
corner work.

Charge dummies on trkb fought the switch
----------------------------------------
With the half-size charge dummies gated by trkb, the pedestal was -25 to -34 mV
(bootswitch bench) instead of the planned 15 mV. trkb rises 30 to 45 ps before the switch
gate has fallen below vin + Vt, so the dummy drew its channel charge from the input through
the still-conducting switch. The dummies are now gated by hld, which rises one gap later,
and the pedestal is -8 to -11 mV at every corner.

Bootstrapped switch phasing
---------------------------
The plan's switch needed three changes. A PMOS gated by g cannot turn the pass device off,
because g and the top plate fall together, so a 80 fF kit MIM from trkb now kicks the pass
gate up to the top plate. Grounding the bottom plate on a clock edge loaded the input while
the switch still conducted, so a sense device referenced to the bottom plate now grounds it
one Vt below g. Clock-edge coupling pushed g, the bottom plate and the sense node 40 to
90 mV past the rails, which a precharge of g from VDD, small cancelling capacitors and a
dummy on the bottom plate remove (bootswitch bench, stress margin 2 to 16 mV).

Feedthrough in the schematic
----------------------------
The plan expected single-ended Cds/Cs near -40 dB. The kit's model puts an off device's
overlap capacitance to its gate, which the pull-down holds, so the schematic read -85 dB
with the feedthrough dummies on either side, and the feedthrough row could not tell a
wrong dummy from a right one. A 2 fF drain-source fringe estimate of the interleaved
fingers of each switch and each dummy is now in th_core's wire-load list. With it the row
reads -86 dB with the dummies cross-coupled and -44 dB with them on their own side.

Noise operating point off by 13 mV at 85 C
------------------------------------------
The noise bench ties each boosted gate through a noiseless 1 Mohm to the voltage that the
transient reached. At 85 C the leakage of the gate's devices through the tie left the
operating-point Vgs 13 mV from the transient's, over the 10 mV that the bench allows
(noise bench, tt, 85 C). The tie's source is now corrected once by the error of a first
operating point, and the error is 0.5 mV.

Operating point of the whole channel at ss_cold
-----------------------------------------------
The boosted nodes have no DC path, so ngspice's operating point of the channel converges
only through its transient fallback, and with the power-down sequence at ss_cold it did
not converge at all (powerdown bench). That bench now starts from zero with uic and waits
30 ns for the bias lines before pd is asserted. The other channel benches still start
from the fallback operating point, which signoff notes in its output.
