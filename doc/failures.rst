Design failures
===============

Each failure met while the channel was designed and drawn, with its cause and the fix.
Figures come from the benches named in each entry, run at the corner given, on the
schematic unless the entry says the extracted core.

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

3. A new clock generator with two levels of static gates from clk to every output and no
   small holder on any node. x = NAND(clk, hldb, pd_n) gives trkb through a pass gate and
   trk through an inverter, so the sampling edge passes one PMOS and one inverter with the
   non-overlap logic off its path. hld = NOT(trk OR (clk AND pd_n)) and hldb follows it.
   The power-down devices sit at the bottom of each stack, where their drains are quiet,
   and each clk stack node is tied high in power-down with a 4 um PMOS and a 12 by 12 um
   kit MIM capacitor. In channel_nyq the whole-channel margin went from -118 to -12.6 mV
   at tt and -25.1 mV at ss_cold (-19.5 at ss_hot, -10.7 at ff_hot), and the core's from
   -2.8 to +8.9 mV at tt and -1.9 mV at ss_cold. The clock gaps are 57 to 109 ps (fall)
   and 87 to 161 ps (rise) over the corners and ff, -40 C, 1.26 V (clkgen bench). The
   sampling instant is 135 ps after the falling clock edge at tt, within 7 ps of the old
   cell at every corner. A second pass gave trkb its own inverter with a 40 to 55 ps
   edge, and tried 20 sizings of it with softer x and z edges. Each stage's output moves
   45 to 85 mV the wrong way before it switches, and the size of that kick follows the
   input's edge rate, not the stage's size. The best candidate for stress reached
   -9.7 mV at ss_cold with the switch opening at 204 ps, 24 ps later than now, and the
   best for timing -24.4 mV. Neither was better on both, so the committed cell keeps the
   pass gate.

After the third attempt the whole-channel margin was -26.5 mV at ss_cold on the extracted
core (-31.2 mV on the schematic) and the core's -6.0 mV (channel_nyq). The worst devices
were the trk inverter and the hld gate (Mtkn, Mztn, Mzt) and the hldb feedback device of
x (Mxhn): at the sampling edge trk passed VDD by 60 to 73 mV and the stack node xs1
dipped 63 to 82 mV below ground.

4. The clock path rebuilt around one fast edge, the fall of g. Each switch now makes its
   own sampling edge: a local inverter (Msp, Msn) turns trk's soft fall into smp, which
   drives g's pull-down (Mgp) and the upper device of the bottom plate's ground path
   (Mbg2). Every other clock edge is soft. In the clock generator clk gates the bottom
   device of each NMOS stack, so its 30 ps edge kicks the rail side, x carries a 75 fF
   kit MIM and zm a 25 fF one, x's gap holder and hldb's pull-up are sized against the
   kicks that each takes from the other, and every stack node is tied in power-down. About
   60 sizings were run on an exploration deck (clock generator, both switches and their
   loads at five dc levels with slow ramps) and about 40 on channel_nyq with the drawn
   core extracted. Both stress rows and both power-down rows are met at every corner
   and at the four crossings (CI run, README), and g falls from 90 to 10% in 31 to 39 ps
   (clkgen bench).

The switch's own row on the bootswitch bench is still missed at ss_cold, by 12 mV: there
the leaf schematic carries no wire on smp, and trk's fall pulls smp below ground before
it rises. In the drawn core smp has 30 fF of wire, and the same device keeps 1.9 mV of
margin at ss_cold in the channel. Msn at 6 and 7 um read -10.4 and -8.9 mV on the bench
and Msp at 14 um -10.4 mV. A 4 by 4 um kit MIM on smp meets the bench (+0.6 mV) but opens
the switch 13 ps later, which the hold settling row at ss_hot cannot pay for. At ff_hot the
bench reads -0.6 mV on Mbg2, where the gate's fast fall takes the bottom plate below
ground at the top of the range, 10% over (bootswitch bench, CI run).

Hold settling at ss_hot
-----------------------
At ss_hot the first-cut channel's held output moved 1.57 mV between 0.5 ns and 0.95 ns
after the falling clock edge (channel_nyq), against the 1 mV limit. The floating sample
itself moved only 0.3 mV (sample_settle_mv). The rest was the follower: after each
sampling edge node d undershoots and recovers with a time constant near 140 ps, which is
d's capacitance over Mn's transconductance, and at L 0.5 um most of that capacitance is
Mn's own gate. The residue at the sub-ADC instant grows with the input's slope at the
sampling edge. Three attempts are recorded:

1. The first cut, Mn W 80 um at L 0.5 um with 400 uA: 1.57 mV at ss_hot, 0.88 mV at tt.
2. Six Mi units with twelve Mk units: 1.35 mV at ss_hot, with Mk left 26 mV of headroom.
3. A sweep of Mn's length and current against hold settling at ss_hot, on a 30 ns copy
   of the channel deck whose first edges fall on the steepest input slope. L 0.4 um gave
   0.67 mV, L 0.35 um 0.34 mV and L 0.3 um 0.36 mV. Shorter devices (L 0.25 and 0.2 um)
   settled worse and squeezed Mk's headroom to 17 to 46 mV. Mn is now W 160 um at
   L 0.3 um with 700 uA, so Mk grew to twelve units.

With the third attempt the row is met at every corner on the schematic, 0.17 mV at tt
and 0.78 mV at ss_hot with the new clock generator (channel_nyq). On the first drawn
core it failed again, as the next entries explain, and it is met on the extracted core
with a sixth Mi unit, a thirteenth Mk unit and the bias diodes at 0.85 of a unit, which
run each follower unit near 118 uA.

Enhanced follower against the plain one
---------------------------------------
The follower comparison bench drives the enhanced follower, a plain PMOS follower and a
cascoded one with the same Mi, Mp, load and source. The enhanced follower has 3.5% more
gain and 33 to 36 fF less input capacitance at every corner, but its HD3 at
242.1875 MHz is 1.4 to 1.7 dB worse than the plain follower's at ss_cold, ss_hot and
ff_hot (3.7 dB better at tt). At the slow corners Mi's output conductance sets both
followers' HD3: with an ideal Mi the enhanced follower reaches -102 dBc against -75 dBc
at ss_hot. The enhanced output sits 16 mV higher (Mp's lower Vsd lowers its threshold
by DIBL) and has more gain, so Mi goes further into its knee at 1.14 V. At ff_hot Mk's
output conductance, whose drain follows d, leaves d tracking at 0.80 of the output.
Three attempts are recorded:

1. Mn W 100 um at L 0.3 um with 500 uA: -2.2, -2.4 and -3.1 dB at ss_cold, ss_hot and
   ff_hot.
2. Mn with 1 mA and 1.5 mA: -1.1 dB at ff_hot, but hold settling at ss_hot rose to
   0.92 mV.
3. Mn W 160 um with 700 uA, the sizes kept: -1.7, -1.5 and -1.4 dB. A longer or
   narrower Mp, four Mi units and Mk at L 1 um were each worse.

Stacking Mi in series units lifts the slow corners to about +2.5 dB, but at ff_hot the
plain follower's static and dynamic terms then cancel near -98 dBc, so the row would
fail there by 19 dB. The row stays open. With the follower current raised for the drawn
core (six Mi units near 118 uA each, next entries) it reads -0.4, -3.3, -3.4 and -2.1 dB
at tt, ss_cold, ss_hot and ff_hot (follower_compare, schematic). At the slow corners the
enhanced follower's HD3 is then -65 to -67 dBc against the plain one's -69 to -70 dBc,
near the follower's -66 dBc share of the distortion budget, and the channel's SFDR at
242.1875 MHz on the extracted core is 63.3 dBc at its worst (ss_cold).

Bias cell power-down devices overstressed at the pd edges
---------------------------------------------------------
With pd asserted in mid-track, the bias cell's pd inverter (Minvn) saw 1.345 V drain to
source at the pd edge, and the power-down row read -95 mV at tt (powerdown bench). The
inverter and the devices it drives are now sized against each other (Minvp 0.3 um, Minvn
2 um, Moffp 40 um, Moffn 8 um, Moffc 0.5 um), so pdb is loaded and vbn falls before cas.
The bias cell keeps at least 2.7 mV of margin at every corner.

Slow pd_n after power-down
--------------------------
At ss_cold pd_n rose too slowly after pd was released in mid-hold, so hld passed VDD at
the next clock rise and overstressed the switch's Mch. The pd_n pull-up (Mpdp) is now
20 um. With 16 um the channel deck's operating point also failed to converge at
ss_cold.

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
not converge at all (powerdown bench). That bench now starts from zero with uic, in reset
and powered down. The other channel benches still start from the fallback operating
point, which signoff notes in its output.

Wire on the drawn core's nets
-----------------------------
The first drawn core, with the follower then in use, read 2.0 mV of hold settling at tt
and 2.4 mV at ss_hot (channel_nyq, extracted core), against 0.2 and 0.8 mV on the
schematic. Three things added up. The switch opened 237 ps after the falling clock edge
at ss_hot instead of 170 ps, because trk carried 112 fF of wire in the core against the
45 fF that the clock generator was sized for, and the switch gate 41 fF. The wire on the
boost capacitor's plates and the pass device's gate (55, 54 and 42 fF) shared the boost
charge, so the switch's Vgs fell from 1.02 to 0.93 V. The follower's output and d node
carried 93 and 125 fF of wire. Each bootswitch is now drawn as one block beside the
switch core with its boost capacitor below it, the drain and source contacts cover only
the middle 1 um of each finger, and trk and trkb cross the centre in different
channels. That brought g, top, bot and pg to 22, 32, 43 and 24 fF, trk and trkb to 61
and 56 fF, and hold settling at ss_hot to 1.06 mV. Lumped estimates of the remaining wire
on the schematic showed that more follower current closes the rest (1.18 mV with five
Mi units, 0.84 mV with six), so Mi has six units and Mk thirteen, and the bias diodes
are 0.85 of a unit. The extracted core then reads 0.78 mV at ss_hot and 0.40 mV at
ss_cold. The extra current costs the follower 1 to 2 dB of HD3 at the slow corners, where
Mi works nearer its knee (follower comparison bench).

Extraction leaves out the n-well
--------------------------------
Magic's extraction on this kit gives an n-well no capacitance, so the junction of each
Mp well to the substrate, about 35 to 40 fF a side from the kit's diode data, is missing
from the extracted core. With it core_bandwidth at ss_hot fell from 1.25 to 1.20 GHz on
the first drawn core. A 40 fF estimate on each output now stands beside the extracted
core in the channel netlist and in the core bandwidth bench, and the case is listed as a
tool item in the pending list.

Bench probes on the extracted core
----------------------------------
The extracted core is flat, with its devices renumbered and its inner nets named x1_n
for x1.n. Probes of device parameters (@n.xdut.xcore.xfp.xmi...) then stop ngspice, and
a resistor tied to a hierarchical net name makes a new, dangling node without any error.
The noise bench did that: its ties landed on new nodes and the bench printed a Vgs
error of 3e-8 mV with the switch gates untied. The channel benches now read only nets by
their extracted names, the noise bench prints the switch's own Vgs in the transient and
judges it (row noise_switch_on), and the headroom rows moved to the follower bench, whose
leaves stay schematic. channel_nyq prints Mi's least Vsd and Mk's least Vds instead.

Drain-source capacitance of the switches
----------------------------------------
The schematic carried a 2 fF estimate of each main switch's and feedthrough dummy's
drain-source fringe. The first drawn core had about 8.1 fF on each of the four, most of
it strip-to-strip and track coupling. With the contacts on the middle of each finger the
final core has 4.31 and 4.30 fF across the main switches (sp to vinp, sn to vinn) and
4.18 and 4.17 fF across the feedthrough dummies (sn to vinp, sp to vinn), from
`signoff extract`. The four match to within 0.15 fF, so the dummies still cancel the
coupling.

Extracted core too slow for CI
------------------------------
Magic writes every finger of the drawn devices as a transistor of its own, so the
extracted th_core carries 550 transistors where the schematic has about 70, and a
channel_nyq run on it took 8 to 10 core-minutes against the 4 that CI allows. The first
fix merged each set of parallel fingers into one device with the summed width and w over
ng per finger. A check on four 5 um fingers against one 20 um device with ng = 4 showed
why that is wrong: the kit's model gives the merged device 15% less gate capacitance and
20% less drain capacitance, and channel_nyq at tt moved from a switch Vgs of 1.048 V and a
hold settling of 0.26 mV to 1.064 V and 0.10 mV. Equal fingers are now merged into one
device with m, each copy carrying the fingers' mean junction areas and perimeters
(haylock/parallel.py), which gives the same capacitances to the last digit in that check.
channel_nyq at tt (signoff sim) on the merged netlist gives 66.84 dBc, 0.2603 mV and
1.048 V in 1.8 core-minutes, against 67.08 dBc, 0.2602 mV and 1.048 V in 13.8 core-minutes
on Magic's own netlist. The kit's model scales its threshold and mobility mismatch with
m, so for those a merged device draws the statistics of its fingers' mean. Its width and
length offsets (4 and 2 nm) are drawn once for each instance, though, and not scaled by m
or by the width. On Magic's netlist every finger drew its own, which averaged them away,
and on the merged netlist each set of parallel fingers (a side's six Mi units and thirteen
Mk units among them) draws one. The offset row's sigma over 20 samples went from 0.85 mV
to 2.70 mV (CI runs, extracted core), which is still within the 5 mV stretch row. The
schematic also draws once for each multi-finger device, so the merged netlist is the
closer and the more pessimistic of the two, and the one signed off.

Clock generator stress at the controller's park
-----------------------------------------------
The power-down controller drops clk_en just after a rising clock edge, so that the clock
generator parks within that cycle. The clock generator's own pd_n is pulled down by a
2 um device into about 150 fF and takes about 0.65 ns. At the slow corners it is still
half way, 0.53 V at ss_cold, when the falling clock edge of that cycle samples. Mxpn is
then only half on, and the falling clk couples xs2 (the NAND stack node under Mxcn) 93 mV
below ground, so Mxk sees 1.233 V drain to source. At a running edge xs2 stays within
1 mV of ground. The powerdown bench on the extracted core reads -42.7 mV at ss_cold and
-26.1 mV at ss_hot, both at that sampling edge. Read from the same runs' data, the worst
while the clock runs is -27.1 and -18.3 mV. At tt and ff_hot the park adds nothing
(-10.6 and -14.3 mV around the park, -15.1 and -12.7 mV running). The excursion depends
on the controller's output delay. A copy of the ss_cold run with 0.25 ns on the outputs
instead of 0.43 ns reads -16.9 mV around the park, because pd_n is then further down at
the sampling edge. The fix does both: Mpdn is now 12 um, so pd_n settles within
one clock phase, and the controller moves clk_en only on falling edges, so the clock is
parked and released in hold, where nothing in the clock generator switches. With 0.6 ns on
the controller's outputs the powerdown bench reads -27.1, -18.3 and -14.2 mV at ss_cold,
ss_hot and ff_hot, the running clock's own figures. The Mpdn of 8 um parks cleanly with
0.43 ns but not with 0.65 ns, 20 um slows the release through the fight with Mpdp, and a
pd_n capacitor of 75 fF instead of 150 fF gains nothing at 0.7 ns (powerdown bench,
ss_cold). The clkgen bench's gaps and stress are unchanged by the wider Mpdn.

bias_en after an aborted wake
-----------------------------
The power-down controller decodes bias_en one edge ahead of its state, so that bias_en
rises on the edge that enters WAKE and falls on the edge that enters OFF. The decode
loads 1 in every WAKE cycle, though, and so misses the step from WAKE back to OFF when pd
returns during the wait. bias_en then stays high for one whole cycle with the state
already in OFF. In the logic bench (seed 7211), rst_n is released at 5.5 ns with pd high,
pd falls at 6.24 ns and rises again at 14.42 ns. The state goes from OFF to WAKE at 11 ns
and back to OFF at 19 ns, but bias_en stays high until 21 ns, where the reference model
has it low from 19 ns. Every aborted wake does this, in every instance of the bench,
which gives 8270 mismatching compares, all on bias_en. The effect on the channel is
small, because the clock is parked and the bias stays on 2 ns longer, but the controller
does not do what its structure says, and the logic_bench row is missed. The fix is to
decode WAKE like OFF, from the synchronised pd. In a scratch copy with that change the
bench counts no mismatch, and the planted wake counter fault is caught with 133944. The
RTL now decodes WAKE like OFF, and the logic bench counts no mismatch.

clk_en late at the slow Liberty corner
--------------------------------------
clk_en rises from a falling-edge register through an AND gate with the rising-edge
register that drops it. The clock generator's pd_n then needs about 0.4 ns to pass 0.9 V
through the kit inverter (ss, 1.14 V, from the review of the controller), and it must do
so before the next rising edge, so the flow's SDC asks for clk_en within 0.4 ns of the
falling edge. At the slow Liberty corner (1.08 V, 125 C, 5% derate) the routed design
takes 0.82 ns: 0.30 ns of clock tree and clock inverter, 0.27 ns in the register and 0.24
ns in the AND gate driving the port. The fast corner meets it with 0.05 ns to spare.
Three attempts are recorded (`flow/run` and the same flow with the changes named, slack
at the slow corner):

1. The stock flow with the kit's traps handled: -0.485 ns, with an output buffer of 0.13
   ns on clk_en.
2. No port buffers and a tree of sg13g2_buf_8 and sg13g2_buf_16: -0.403 ns. The tree
   stayed at 0.29 ns, two buffers deep, because Liberty's fanout limit of 8 splits the 14
   clock sinks.
3. As 2, with sg13g2_buf_16 as root and tree buffer, a 20 um cluster diameter and a
   placement density of 0.7: -0.411 ns.

The committed flow keeps the second attempt's unbuffered ports with the stock tree
buffers, and gives -0.421 ns. With ideal clocks, the routed design of the second attempt
still misses by 0.10 ns (register and AND gate alone), so no tree can close the row at
this corner. The fix came from both sides. The clock generator's pd_n now settles within
a clock phase (the entry above), so clk_en comes from one falling-edge register with no
gate after it, and the powerdown bench sets its bound: 0.65 ns after the falling edge at
mid-rail passes at every corner, 0.70 ns misses the park at ss_hot (-35.7 mV) and 0.75 ns
at ss_cold (-56.4 mV). The SDC also loads each output
with the kit cell that stands beside the controller (10.6 fF for an sg13g2_inv_4) and a
few um of wire, because the wire to the channel comes after that cell. The flow then
gives +0.013 ns of setup slack at the slow corner.

ready left the receiver no setup time
-------------------------------------
ready was the AND of the falling-edge register that followed clk_en and the rising-edge
register that held the state, and the SDC asked only that it settle by the sub-ADC point,
0.95 ns after the falling edge. At the slow Liberty corner it reached the port 0.79 ns
after that edge (flow), which leaves 0.16 ns where a kit flip-flop reading it needs about
0.2 ns of setup. ready now comes from its own falling-edge register and reaches the port
0.65 ns after the edge, and the SDC holds it to 0.75 ns. It falls with clk_en, half a cycle
later than before, and reads the same at every sub-ADC point.

Logic bench blind to a wrong wait
---------------------------------
The logic bench's reference model took its wait from the controller's own WAKE_CYCLES, so
the own-wait instance compared the RTL with itself on that point. With WAKE_CYCLES set to
24 in a copy, the bench counted no mismatch. The model now keeps its own wait of 25
cycles, and the same copy gives 2601 mismatches. It stays as the planted fault
wake_cycles_rounded_down.

Bias wake-up faster than planned
--------------------------------
The plan expected the bias lines to take 45 to 55 ns at tt to recover from power-down,
because they carry the gates of every Mi and Mk unit. The wake bench on the whole
channel (extracted core, wire estimates, clock parked) brings vbp, vbn and both outputs
within 1 mV of their final values in 20.7 ns at tt and 24.6 ns at ss_hot, the slowest of
the corners and crossings run. The controller's wait of 25 cycles is twice the latter. The
plan's figure would have cost the wake-up about 50 ns more.

Behavioural model fits
----------------------
The first model solved each sample's sampling instant by Newton iteration and fitted the
follower on each side from dc levels. At tt it gave 50.5 dBc against the transistors'
66.8 dBc (model bench, extracted core). The iteration diverged near the signal's peaks,
and the bias lines drift in common by 6.5 mV over the first 25 ns of a run, which spoiled
the single-ended follower fit. The sampling instant and pedestal are now fitted together
by Gauss-Newton on the differential held node, and the follower from the differential
output. Fitted on one 309 MHz tone, the model then missed the transistors by 2.2 dB at tt
and 2.96 dB at ss_cold. With a second tone at 191 MHz, either side of 242.1875 MHz, it
came within 1.35 dB at every corner.

Behavioural model optimistic at 23.4375 MHz
-------------------------------------------
That fit left the model 10.05 dB too good at 23.4375 MHz at tt (82.25 against 72.20 dBc),
and 2.0 to 6.1 dB at the other corners (model bench, commit 817fbb6, extracted core). The
dc levels were taken while the bias lines still drifted, which bent the follower's cubic
at tt to a quarter of the channel's. The tones' fit also let the pedestal's cubic and the
sampling instant's curvature take up the model's misfit of the fundamental, 0.28 mV rms
at tt against a third harmonic near 0.13 mV, and that pedestal cubic, which holds at
every frequency, made up for the follower's near 242 MHz only. Four fits made earlier
without removing the fundamental met one frequency or the other, never both.

Each of the following changed one thing and was run at every corner
(doc/model_sweeps.rst gives every figure):

1. The dc levels after the bias lines settle: the follower's cubic came right, and the
   low-frequency miss fell only to 7.05 dB at tt.
2. t2 and the pedestal's cubic refitted to the tones with each tone's offset and
   fundamental removed: 3.15 dB at tt at 23.4375 MHz, the rest within 1.4 dB.
3. The pedestal's cubic kept from the dc levels: within 0.7 dB at both frequencies and
   every corner.
4. A term k x s in the sampling instant, fitted with t2 to the harmonics, for the part of
   the held node's error that grows as the square of the frequency: within 0.8 dB, with
   the held node's third harmonic at 242.1875 MHz and tt at 97 degrees against the
   transistors' 96 (106 without it).
5. The follower's gain and cubic from the dc levels alone and its residue from the
   harmonics: within 0.6 dB.

With droop as a cubic and the linear terms refitted last, the model is within 0.54 dB at
242.1875 MHz and 0.17 dB at 23.4375 MHz at every corner (model bench, commit 588255b).
The committed fit keeps all five changes, with the pedestal's cubic from the dc levels as
in 3, and the project's row model_agreement_low now holds the model to 3 dB at 23.4375
MHz. The curvature of the sampling instant reads 70 to 87 ps/V^2 with it, where the
earlier fit gave 90 to 109 ps/V^2 on the same circuit.

A sharp switch gate alone kept the third harmonic
-------------------------------------------------
The first cut of the rebuilt clock path gave g a 30 ps fall and a sampling-instant
curvature under 20 ps/V^2 on the exploration deck, yet channel_nyq on the extracted core
read 65.0 dBc at tt, below the old path's 66.9 dBc. The drawn core puts 30 fF of wire on
smp and 22 fF on g, and the local inverter (Msp 10 um) then drove smp too slowly: on the
exploration deck the wire alone took the curvature from 19 to 35 ps/V^2 and opened the
switch 15 ps later. Msp is now 16 um and Mbg2, the other load on smp, 10 um instead of
16 um. With those and the later changes below, SFDR at 242.1875 MHz on the extracted
core is 71 to 77 dBc at tt, ss_hot and ff_hot and 67 to 68 dBc at ss_cold.

hld rose too slowly for the hold window
---------------------------------------
The first cut also weakened hld's pull-up (Mzc and Mzp 10 um, Mzt 14 um) to keep the
charge dummies off until the switch had opened. hld then reached 0.95 V only 500 ps after
the falling clock edge at ss_hot, inside the hold-settling window, and the held node moved
with it: hold settling was 2.70 mV at ss_hot (channel_nyq, extracted core, first cut)
against 0.80 mV before. The pull-up is back at 20, 20 and 32 um, and hld now crosses
mid-rail 5 to 22 ps after the switch opens (design review, K11).

trkb from its own inverter was dragged below ground
---------------------------------------------------
Driving trkb from an inverter on trk took the pass gate's load off x and opened the
switch 30 to 40 ps earlier, but trk's fast fall and the pass devices' gate kick through
Ck (80 fF a side) pulled trkb 70 to 90 mV below ground at every corner (channel_nyq,
extracted core, trial netlists with 3, 8 and 16 um pull-downs). trkb stays on a small
pass gate from x, whose load damps the kick, with Mtbk holding it low in track.

Switch turn-on too slow at ss_cold
----------------------------------
With the rebuilt clock path the switch's Vgs was still rising at the sampling edge at
ss_cold: 0.71 to 0.84 V across the input range on the exploration deck, and 0.89 to
0.96 V on the extracted channel. Ron then depended on the level, and SFDR at ss_cold
swung from 62.8 to 81.0 dBc between sizings that differed only in the clock generator's
track-start edges. The pass device's gate is pulled to the bottom plate through Mkc and
Mk, which were 2 um each. Mk and Mkc are now 4 um and the pass device 16 um, and Vgs
reaches 0.94 to 0.98 V at ss_cold before the edge (exploration deck).

x's kicks after its load fell
-----------------------------
With less load on x, hldb's rise at track start kicked x 70 mV above VDD at ss_cold, and
clk's rise through Mxc did the same at tt (exploration deck and channel_nyq). A wider
gap holder (Mxh 20 um) moved the kick onto hldb, which x's own rise then pushed above
VDD. x now carries a 75 fF kit MIM, and hldb's pull-up is 18 um: at 16 um hldb passed
VDD by 50.3 mV at ff_hot, and at 20 um x passed it by 50.4 mV at ss, -40 C with bcs
passives (channel_nyq, extracted core, trial netlists).

Bottom plate below ground as g falls
------------------------------------
At ff_hot and the bottom of the range the fast fall of g pushed the boost capacitor's
bottom plate 60 to 70 mV below ground through Mbin's and Mx's channel charge, while Mbg2
still had its gate at VDD (channel_nyq, extracted core, -15.6 mV of stress). Cbp, the
kit MIM that steadies the bottom plate, is now 13 by 13 um (250 fF) instead of 8.1 um.

Follower current against Mi's headroom
--------------------------------------
The later sampling instant left hold settling at ss_hot at 0.93 mV. Raising the follower
current by 18% through the bias diodes brought it to 0.86 mV, but Mi's headroom fell to 13
to 15 mV and SFDR at ss_hot from 79 to 66 dBc (channel_nyq and follower bench, trial
netlists). A 7% rise gave 0.87 mV and 66.4 dBc at ss_cold, and with one of its sizings
(Mref 23.8 um) the channel's operating point did not converge at ss_cold. The bias cell
is unchanged, and the clock generator's sizes were chosen for hold settling instead.

Stack nodes floating in power-down
----------------------------------
Moving clk to the bottom of each NMOS stack left the nodes above it, and xs1 between two
devices that are both off in power-down, without a path while clk still toggles. Each
falling clk edge, and pd_n's own fall, kicked them 90 to 240 mV below ground, and the
powerdown bench's stress row read -73 mV at ss_cold (design review, K3 and K9). xs1, xs2
and zn are now tied to ground in power-down by 4 um NMOS devices gated by pd, which turn
on ahead of pd_n's fall. A 5 by 5 um kit MIM on xs1 as well cost 0.1 mV of hold settling
at ss_hot and was not kept.

Switch bench phases behind the switch
-------------------------------------
The switch bench drove its phases from sources with a 60 ps gap between trk and hld,
which the old switch met. The rebuilt switch opens 60 to 80 ps after trk, so the bench's
hold window caught g still near 0.9 V and its gate-in-hold row read 0.2 to 0.96 V
(design review, K2). Its hand-written device list also still named trkb on Mgp and Mbg2.
The bench is now driven by the clock generator itself, from the 30 ps bench clock, with
the other side's switch and the channel's wire on the phases, and its device list
follows the switch.

Behavioural model blind to the previous sample at ss_hot
--------------------------------------------------------
Once the switch's gate fell in about 30 ps, the model missed the transistors at ss_hot by
7.13 dB at 242.1875 MHz (68.82 against 75.96 dBc, model bench, commit 76eb55c, extracted
core), while the other corners stayed within 0.4 dB. The transistors' held node carried
an expansive third harmonic of -73.9 dBc, nearly opposite the follower's compression,
which the model's held node lacked (-87.8 dBc). Its source is memory. At the slow corners
track is short, so each sample keeps about 2e-3 of a falling step from the one before,
and at ss_hot much less of a rising step that ends near the top of the range. Near 250
MHz, where each sample follows one of nearly the opposite level, this acts as a cubic of
the held level. The model now has a memory term fitted to level pairs that the sampling
deck steps through, and meets both model rows at every corner, with 1.49 dB at ss_hot as
the largest difference (commit 8ae7d50). Behavioural model and its sweeps, section Memory
at ss_hot, gives the figures of both runs.

Clock generator past the stress limit between 5 ps steps
--------------------------------------------------------
At the crossing ss_cold_bcs each rising clock edge makes hldb rise, and hldb couples into
x through Mxh and Mxhn while x floats high, before the stack pulls x down. x reached
1.189 V while trk sat 2 mV below ground, so Mtkp's gate-drain voltage was 1.2 mV past
VDD + 50 mV. With bcs passives Cx is smaller and the kick larger. channel_nyq takes 5 ps
steps and read +0.4 mV there (and 2.1 mV at ss_cold, where a 1 ps step reads 1.0 mV).
The channel_stress bench now reads the running channel with 1 ps steps, at every corner
and, outside CI, at the crossings.

Four sizings were tried first on copies of the clock generator (channel_stress, extracted
core, with channel_nyq at ss_hot and the switch bench). Cx at 7.5 by 7.5 um left Mtkp
0.4 mV but made the switch open 4 ps later at ss_hot, where hold settling rose from 0.93
to 1.00 mV. Mxh at 16 um gave Mtkp 2.0 mV but let clk's rise lift x further, and Mxh
fell 1.3 mV past the limit at ff_hot. Mhbp at 15 um gave Mtkp 1.2 mV, but x's rise at the
sampling edge then lifted hldb and Mhbn read -2.4 mV at ff_hot. A slower hld fall (Mzcn
at 6 and 8 um) gave Mtkp 5.2 and 1.4 mV, with hold settling at ss_hot at 1.06 and 0.97 mV
and the switch bench's stress at ff_hot moved from -0.57 to -0.66 mV. A 4 by 4 um kit MIM
on hldb (Chb, 25 fF) slows hldb's rise without touching the sampling edge, so the stack
conducts before the kick peaks. Mtkp now has 2.8 mV at ss_cold_bcs. The running
channel's least margin there is 0.4 mV, on trk's loads, which the rise of x and zm at the
falling clock edge lifts to 1.190 V (channel_stress, make crossings), and 1.5 mV at
ss_cold (CI run). Czm at 3 by 3 um as well raised the margin at ss_cold_bcs to 1.5 mV, but
it cut the powerdown bench's margin at ss_hot from 3.5 to 1.8 mV and holds zm less firmly
against clk's kick, so it was not kept. The switch bench's open row reads -12.25 mV at
ss_cold and -0.58 mV at ff_hot, against -12.31 and -0.57 mV before, and hold settling at
ss_hot is 0.95 mV.
