* th_core: both sides' switches, dummies, sampling capacitors and followers

.subckt th_core vinp vinn outp outn trk trkb hld hldb vbp vbn vdd vss

* sampling switches
xswp vinp sp trk trkb hld hldb vdd vss bootswitch
xswn vinn sn trk trkb hld hldb vdd vss bootswitch

* Feedthrough dummies copy the main switch and stay off. Each couples its own input
* into the other side's sampling node, so the off switch's Cds cancels differentially.
xftp sn vss vinp vss sg13_lv_nmos w=40u l=0.15u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xftn sp vss vinn vss sg13_lv_nmos w=40u l=0.15u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* Half-size charge dummies turn on as the switch turns off and take back most of its
* channel charge, so the common-mode pedestal stays near 10 mV.
* They are gated by hld, not trkb, because trkb rises before g has fallen far enough
* and the dummy then draws its charge from the input through the switch.
xcdp sp hld sp vss sg13_lv_nmos w=20u l=0.15u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xcdn sn hld sn vss sg13_lv_nmos w=20u l=0.15u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Cs, 450 fF a side in four common-centroid units of 112 fF (kT/C, three times Cgs of Mp)
xcsp1 sp vss cap_cmim w=8.6u l=8.6u m=1
xcsp2 sp vss cap_cmim w=8.6u l=8.6u m=1
xcsp3 sp vss cap_cmim w=8.6u l=8.6u m=1
xcsp4 sp vss cap_cmim w=8.6u l=8.6u m=1
xcsn1 sn vss cap_cmim w=8.6u l=8.6u m=1
xcsn2 sn vss cap_cmim w=8.6u l=8.6u m=1
xcsn3 sn vss cap_cmim w=8.6u l=8.6u m=1
xcsn4 sn vss cap_cmim w=8.6u l=8.6u m=1

* buffers
xfp sp outp vbp vbn vdd vss follower
xfn sn outn vbp vbn vdd vss follower

.ends th_core
