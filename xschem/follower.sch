v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -140 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1380 -230 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -100 -300 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -100 100 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -100 -360 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 160 0 0 {name=p6 lab=vss}
T {current source} -20 -470 0 0 0.3 0.3 {}
T {Six units, each mirroring the bias cell's 100 uA diode at 1/0.85, about 118 uA.
The current sets the follower's gm for hold settling on the drawn core at ss_hot.
L 0.3 um keeps the output conductance low at the top of the range, where Vsd falls
to 0.19 V at ss_cold.} -20 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mi l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 20 -330 20 -360 {lab=vdd}
N 20 -270 20 -230 {lab=out}
N 20 -300 100 -300 {lab=vdd}
C {devices/lab_pin.sym} 100 -300 0 1 {name=lib1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -300 0 0 {name=Mi2 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 240 -330 240 -360 {lab=vdd}
N 240 -270 240 -230 {lab=out}
N 240 -300 320 -300 {lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lib2 lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 0 {name=lig2 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 0 {name=Mi3 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 460 -330 460 -360 {lab=vdd}
N 460 -270 460 -230 {lab=out}
N 460 -300 540 -300 {lab=vdd}
C {devices/lab_pin.sym} 540 -300 0 1 {name=lib3 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=lig3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=Mi4 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 680 -330 680 -360 {lab=vdd}
N 680 -270 680 -230 {lab=out}
N 680 -300 760 -300 {lab=vdd}
C {devices/lab_pin.sym} 760 -300 0 1 {name=lib4 lab=vdd}
C {devices/lab_pin.sym} 640 -300 0 0 {name=lig4 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=Mi5 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 900 -330 900 -360 {lab=vdd}
N 900 -270 900 -230 {lab=out}
N 900 -300 980 -300 {lab=vdd}
C {devices/lab_pin.sym} 980 -300 0 1 {name=lib5 lab=vdd}
C {devices/lab_pin.sym} 860 -300 0 0 {name=lig5 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=Mi6 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 1120 -330 1120 -360 {lab=vdd}
N 1120 -270 1120 -230 {lab=out}
N 1120 -300 1200 -300 {lab=vdd}
C {devices/lab_pin.sym} 1200 -300 0 1 {name=lib6 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lig6 lab=vbp}
N -100 -300 -20 -300 {lab=vbp}
N -100 -360 20 -360 {lab=vdd}
N 20 -360 240 -360 {lab=vdd}
N 240 -360 460 -360 {lab=vdd}
N 460 -360 680 -360 {lab=vdd}
N 680 -360 900 -360 {lab=vdd}
N 900 -360 1120 -360 {lab=vdd}
N 20 -230 240 -230 {lab=out}
N 240 -230 460 -230 {lab=out}
N 460 -230 680 -230 {lab=out}
N 680 -230 900 -230 {lab=out}
N 900 -230 1060 -230 {lab=out}
N 1060 -230 1120 -230 {lab=out}
N 1120 -230 1380 -230 {lab=out}
T {follower} 350 -190 0 0 0.3 0.3 {}
T {Widest that keeps its gate capacitance
under Cs/3, for the lowest Vsg and the most
headroom left to Mi. Well on its source.} 350 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -140 0 0 {name=Mp l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.3p ad=22.8p ps=139.7u pd=129.1u}
N -100 -140 200 -140 {lab=in}
N 240 -170 240 -200 {lab=out}
N 240 -200 240 -230 {lab=out}
N 240 -140 320 -140 {lab=out}
N 320 -140 320 -200 {lab=out}
N 320 -200 240 -200 {lab=out}
N 240 -110 240 0 {lab=d}
N 240 0 240 40 {lab=d}
C {devices/lab_pin.sym} 240 0 0 0 {name=ld lab=d}
T {drain bootstrap} 1280 -190 0 0 0.3 0.3 {}
T {L 0.3 um because its gate capacitance is most
of the load on d. At 0.5 um the d loop left a
140 ps tail in hold. W 160 um keeps Vgs low
enough for Mk's headroom at ff_hot, and its
about 820 uA is over ten times the output's peak
C dv/dt at full scale.} 1280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -110 0 0 {name=Mn l=0.3u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.8u pd=172.2u}
N 1060 -230 1060 -110 {lab=out}
N 1060 -110 1100 -110 {lab=out}
N 1140 -140 1140 -170 {lab=vdd}
C {devices/lab_pin.sym} 1140 -170 0 1 {name=lnd lab=vdd}
N 1140 -110 1220 -110 {lab=vss}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=lnb lab=vss}
N 1140 -80 1140 40 {lab=d}
T {sink} -20 200 0 0 0.3 0.3 {}
T {Thirteen units at about 118 uA each: Mi's 710 uA plus about 820 uA for Mn.
L 0.5 um as in the bias cell, which the units must match.} -20 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mk l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 20 70 20 40 {lab=d}
N 20 130 20 160 {lab=vss}
N 20 100 90 100 {lab=vss}
C {devices/lab_pin.sym} 90 100 0 1 {name=lkb1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 190 100 0 0 {name=Mk2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 210 70 210 40 {lab=d}
N 210 130 210 160 {lab=vss}
N 210 100 280 100 {lab=vss}
C {devices/lab_pin.sym} 280 100 0 1 {name=lkb2 lab=vss}
C {devices/lab_pin.sym} 170 100 0 0 {name=lkg2 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 100 0 0 {name=Mk3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 400 70 400 40 {lab=d}
N 400 130 400 160 {lab=vss}
N 400 100 470 100 {lab=vss}
C {devices/lab_pin.sym} 470 100 0 1 {name=lkb3 lab=vss}
C {devices/lab_pin.sym} 360 100 0 0 {name=lkg3 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 570 100 0 0 {name=Mk4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 590 70 590 40 {lab=d}
N 590 130 590 160 {lab=vss}
N 590 100 660 100 {lab=vss}
C {devices/lab_pin.sym} 660 100 0 1 {name=lkb4 lab=vss}
C {devices/lab_pin.sym} 550 100 0 0 {name=lkg4 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=Mk5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 780 70 780 40 {lab=d}
N 780 130 780 160 {lab=vss}
N 780 100 850 100 {lab=vss}
C {devices/lab_pin.sym} 850 100 0 1 {name=lkb5 lab=vss}
C {devices/lab_pin.sym} 740 100 0 0 {name=lkg5 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 100 0 0 {name=Mk6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 970 70 970 40 {lab=d}
N 970 130 970 160 {lab=vss}
N 970 100 1040 100 {lab=vss}
C {devices/lab_pin.sym} 1040 100 0 1 {name=lkb6 lab=vss}
C {devices/lab_pin.sym} 930 100 0 0 {name=lkg6 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=Mk7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 1160 70 1160 40 {lab=d}
N 1160 130 1160 160 {lab=vss}
N 1160 100 1230 100 {lab=vss}
C {devices/lab_pin.sym} 1230 100 0 1 {name=lkb7 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=lkg7 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1330 100 0 0 {name=Mk8 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 1350 70 1350 40 {lab=d}
N 1350 130 1350 160 {lab=vss}
N 1350 100 1420 100 {lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=lkb8 lab=vss}
C {devices/lab_pin.sym} 1310 100 0 0 {name=lkg8 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 100 0 0 {name=Mk9 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 1540 70 1540 40 {lab=d}
N 1540 130 1540 160 {lab=vss}
N 1540 100 1610 100 {lab=vss}
C {devices/lab_pin.sym} 1610 100 0 1 {name=lkb9 lab=vss}
C {devices/lab_pin.sym} 1500 100 0 0 {name=lkg9 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 100 0 0 {name=Mk10 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 1730 70 1730 40 {lab=d}
N 1730 130 1730 160 {lab=vss}
N 1730 100 1800 100 {lab=vss}
C {devices/lab_pin.sym} 1800 100 0 1 {name=lkb10 lab=vss}
C {devices/lab_pin.sym} 1690 100 0 0 {name=lkg10 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=Mk11 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 1920 70 1920 40 {lab=d}
N 1920 130 1920 160 {lab=vss}
N 1920 100 1990 100 {lab=vss}
C {devices/lab_pin.sym} 1990 100 0 1 {name=lkb11 lab=vss}
C {devices/lab_pin.sym} 1880 100 0 0 {name=lkg11 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 100 0 0 {name=Mk12 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 2110 70 2110 40 {lab=d}
N 2110 130 2110 160 {lab=vss}
N 2110 100 2180 100 {lab=vss}
C {devices/lab_pin.sym} 2180 100 0 1 {name=lkb12 lab=vss}
C {devices/lab_pin.sym} 2070 100 0 0 {name=lkg12 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 100 0 0 {name=Mk13 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 2300 70 2300 40 {lab=d}
N 2300 130 2300 160 {lab=vss}
N 2300 100 2370 100 {lab=vss}
C {devices/lab_pin.sym} 2370 100 0 1 {name=lkb13 lab=vss}
C {devices/lab_pin.sym} 2260 100 0 0 {name=lkg13 lab=vbn}
N -100 100 -20 100 {lab=vbn}
N 20 40 210 40 {lab=d}
N 210 40 240 40 {lab=d}
N 240 40 400 40 {lab=d}
N 400 40 590 40 {lab=d}
N 590 40 780 40 {lab=d}
N 780 40 970 40 {lab=d}
N 970 40 1140 40 {lab=d}
N 1140 40 1160 40 {lab=d}
N 1160 40 1350 40 {lab=d}
N 1350 40 1540 40 {lab=d}
N 1540 40 1730 40 {lab=d}
N 1730 40 1920 40 {lab=d}
N 1920 40 2110 40 {lab=d}
N 2110 40 2300 40 {lab=d}
N -100 160 20 160 {lab=vss}
N 20 160 210 160 {lab=vss}
N 210 160 400 160 {lab=vss}
N 400 160 590 160 {lab=vss}
N 590 160 780 160 {lab=vss}
N 780 160 970 160 {lab=vss}
N 970 160 1160 160 {lab=vss}
N 1160 160 1350 160 {lab=vss}
N 1350 160 1540 160 {lab=vss}
N 1540 160 1730 160 {lab=vss}
N 1730 160 1920 160 {lab=vss}
N 1920 160 2110 160 {lab=vss}
N 2110 160 2300 160 {lab=vss}
