v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two levels from clk to trk and hld, with soft edges. The sampling edge is sharpened in
each switch, from trk, so no net here needs a fast edge. hld rises only after trk has fallen
and trk rises only after hldb has risen, which makes the two gaps. clk gates the bottom of
each NMOS stack, so its 30 ps edge kicks the rail side and not the outputs. pd forces x high
at once and hld high once trk is low} 0 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} 20 -460 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 20 -60 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 1100 -90 0 0 {name=p3 lab=trk}
C {devices/opin.sym} 940 100 0 0 {name=p4 lab=trkb}
C {devices/opin.sym} 1620 -100 0 0 {name=p5 lab=hld}
C {devices/opin.sym} 1860 -90 0 0 {name=p6 lab=hldb}
C {devices/iopin.sym} 60 -320 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 60 320 0 1 {name=p8 lab=vss}
N 60 -320 120 -320 {lab=vdd}
N 120 -320 420 -320 {lab=vdd}
N 420 -320 580 -320 {lab=vdd}
N 580 -320 740 -320 {lab=vdd}
N 740 -320 1020 -320 {lab=vdd}
N 1020 -320 1320 -320 {lab=vdd}
N 1320 -320 1460 -320 {lab=vdd}
N 1460 -320 1780 -320 {lab=vdd}
N 60 320 120 320 {lab=vss}
N 120 320 200 320 {lab=vss}
N 200 320 580 320 {lab=vss}
N 580 320 780 320 {lab=vss}
N 780 320 1020 320 {lab=vss}
N 1020 320 1380 320 {lab=vss}
N 1380 320 1500 320 {lab=vss}
N 1500 320 1660 320 {lab=vss}
N 1660 320 1780 320 {lab=vss}
T {power-down} 40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=Mpdp l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=Mpdn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=Cpd model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {pd_n only drives quiet
nodes; 150 fF holds it} 220 140 0 0 0.2 0.2 {}
T {Mpdp and Mpdn wide, so pd_n
settles within the hold phase
in which the controller moves pd} 140 -260 0 0 0.2 0.2 {}
N 120 -320 120 -230 {lab=vdd}
N 120 -170 120 -70 {lab=pd_n}
N 120 -70 120 30 {lab=pd_n}
N 120 90 120 320 {lab=vss}
N 80 -200 80 -60 {lab=pd}
N 80 -60 80 60 {lab=pd}
N 20 -60 80 -60 {lab=pd}
N 120 -70 200 -70 {lab=pd_n}
N 200 -70 200 170 {lab=pd_n}
N 200 230 200 320 {lab=vss}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 60 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l3 lab=pd_n}
T {x: trkb polarity} 380 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=Mxc l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=4.08p ps=34.72u pd=26.04u}
T {x's rise sets the sampling
instant; the sharp edge is
made in the switch} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -240 0 0 {name=Mxh l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {holds x in the gap against
Mxc's kick as clk rises} 590 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -240 0 0 {name=Mxp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {pd only} 750 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -60 0 0 {name=Mxhn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
T {soft x fall, so trk
rises without a dip} 600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=Mxpn l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
T {pd in the middle} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 180 0 0 {name=Mxcn l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
T {clk at the bottom: its channel
charge goes to the rail, not to x} 600 200 0 0 0.2 0.2 {}
N 420 -320 420 -270 {lab=vdd}
N 580 -320 580 -270 {lab=vdd}
N 740 -320 740 -270 {lab=vdd}
N 420 -210 420 -160 {lab=x}
N 580 -210 580 -160 {lab=x}
N 740 -210 740 -160 {lab=x}
N 420 -160 580 -160 {lab=x}
N 580 -160 740 -160 {lab=x}
N 740 -160 840 -160 {lab=x}
N 840 -160 980 -160 {lab=x}
N 580 -160 580 -90 {lab=x}
N 580 -30 580 30 {lab=xs1}
N 580 90 580 120 {lab=xs2}
N 580 120 580 150 {lab=xs2}
N 580 210 580 320 {lab=vss}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l5 lab=hldb}
C {devices/lab_pin.sym} 700 -240 0 0 {name=l6 lab=pd_n}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l7 lab=hldb}
C {devices/lab_pin.sym} 540 60 0 0 {name=l8 lab=pd_n}
C {devices/lab_pin.sym} 540 180 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 580 60 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 580 180 0 1 {name=l17 lab=vss}
T {trkb and trk} 800 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=Mtbk l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.02p ps=13.36u pd=6.68u}
C {devices/lab_pin.sym} 860 260 0 0 {name=l10 lab=trk}
C {devices/lab_pin.sym} 900 230 0 1 {name=l11 lab=trkb}
C {devices/lab_pin.sym} 900 260 0 1 {name=l18 lab=vss}
N 900 290 900 320 {lab=vss}
T {holds trkb low in track
against the Ck drag} 780 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -60 0 0 {name=Mtbp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=Mtbn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {small pass gate: trkb only
kicks pg and grounds x, and
a big one would load x} 760 150 0 0 0.2 0.2 {}
N 840 -160 840 -90 {lab=x}
N 840 -90 920 -90 {lab=x}
N 840 -30 920 -30 {lab=trkb}
N 920 -30 920 100 {lab=trkb}
N 920 100 940 100 {lab=trkb}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=Mtkp l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {trk and Z's trk input,
about 150 fF} 1060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Mtkn l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {sampling edge} 1040 80 0 0 0.2 0.2 {}
N 980 -240 980 -160 {lab=x}
N 980 -160 980 60 {lab=x}
N 1020 -320 1020 -270 {lab=vdd}
N 1020 -210 1020 -90 {lab=trk}
N 1020 -90 1020 30 {lab=trk}
N 1020 -90 1100 -90 {lab=trk}
N 1020 90 1020 320 {lab=vss}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l24 lab=vss}
T {hld: NOT (trk OR (clk AND pd_n))} 1260 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=Mzc l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {clk on top, so zm never
floats at VDD} 1180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -240 0 0 {name=Mzp l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=26.04u pd=26.04u}
T {holds hld in pd as
Mzc does in hold} 1470 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -110 0 0 {name=Mzt l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=5.44p ps=43.4u pd=34.72u}
T {hld waits for trk low; wide, so
hld settles well before mid-hold} 1400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 40 0 0 {name=Mztn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 40 0 0 {name=Mzpn l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=4.08p ps=34.72u pd=26.04u}
T {pd on top, clk at the
bottom, as in x's stack} 1520 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 160 0 0 {name=Mzcn l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
N 1320 -320 1320 -270 {lab=vdd}
N 1460 -320 1460 -270 {lab=vdd}
N 1320 -210 1320 -170 {lab=zm}
N 1460 -210 1460 -170 {lab=zm}
N 1320 -170 1380 -170 {lab=zm}
N 1380 -170 1460 -170 {lab=zm}
N 1380 -170 1380 -140 {lab=zm}
N 1380 -80 1380 -20 {lab=hld}
N 1380 -20 1380 10 {lab=hld}
N 1380 -20 1500 -20 {lab=hld}
N 1500 -20 1500 10 {lab=hld}
N 1500 -20 1620 -20 {lab=hld}
N 1620 -20 1620 -100 {lab=hld}
N 1620 -20 1740 -20 {lab=hld}
N 1380 70 1380 320 {lab=vss}
N 1500 70 1500 100 {lab=zn}
N 1500 100 1500 130 {lab=zn}
N 1500 190 1500 320 {lab=vss}
N 1340 -110 1340 40 {lab=trk}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l26 lab=pd_n}
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l27 lab=trk}
C {devices/lab_pin.sym} 1460 40 0 0 {name=l28 lab=pd_n}
C {devices/lab_pin.sym} 1460 160 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 1320 -240 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1460 -240 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1380 -110 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1500 40 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1500 160 0 1 {name=l37 lab=vss}
T {hldb} 1720 -420 0 0 0.3 0.3 {}
T {stack ties and loads} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 60 520 0 0 {name=Cx model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l60 lab=x}
C {devices/lab_pin.sym} 60 550 0 1 {name=l61 lab=vss}
T {75 fF: x holds its level against
the kicks of clk and hldb} 100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=Czm model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l62 lab=zm}
C {devices/lab_pin.sym} 420 550 0 1 {name=l63 lab=vss}
T {25 fF: zm floats high in track
and clk's rise kicks it} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=Mxt l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 780 520 0 0 {name=l64 lab=pd}
C {devices/lab_pin.sym} 820 490 0 1 {name=l65 lab=xs2}
C {devices/lab_pin.sym} 820 520 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 820 550 0 1 {name=l67 lab=vss}
T {ties xs2 in pd, where clk
still toggles below it; 4 um,
so it holds from pd's own edge} 840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=Mzk l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l69 lab=zn}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l71 lab=vss}
T {ties zn in pd, as Mxt} 1240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=Mxs l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l72 lab=pd}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l73 lab=xs1}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l75 lab=vss}
T {ties xs1 in pd: both its
neighbours are off there and
pd_n's fall kicks it} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 520 0 0 {name=Chb model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 490 0 1 {name=l76 lab=hldb}
C {devices/lab_pin.sym} 2000 550 0 1 {name=l77 lab=vss}
T {25 fF: hldb rises slower, so the
stack pulls x down before hldb's
kick lifts it past VDD + 50 mV} 2040 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -240 0 0 {name=Mhbp l=0.13u w=18u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=3.06p ps=26.72u pd=20.04u}
T {x's rise kicks hldb through Mxh
and Mxhn, and hldb's rise kicks
x: 18 um balances the two} 1800 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=Mhbn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.36p ps=17.36u pd=8.68u}
N 1740 -240 1740 -20 {lab=hld}
N 1740 -20 1740 60 {lab=hld}
N 1780 -320 1780 -270 {lab=vdd}
N 1780 -210 1780 -90 {lab=hldb}
N 1780 -90 1780 30 {lab=hldb}
N 1780 -90 1860 -90 {lab=hldb}
N 1780 90 1780 320 {lab=vss}
C {devices/lab_pin.sym} 1780 -240 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1780 60 0 1 {name=l40 lab=vss}
C {devices/lab_wire.sym} 840 -160 0 0 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 580 -30 0 0 {name=l42 sig_type=std_logic lab=xs1}
C {devices/lab_wire.sym} 580 120 0 0 {name=l43 sig_type=std_logic lab=xs2}
C {devices/lab_wire.sym} 1380 -170 0 0 {name=l44 sig_type=std_logic lab=zm}
C {devices/lab_wire.sym} 1500 100 0 0 {name=l45 sig_type=std_logic lab=zn}
