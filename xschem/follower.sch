v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 -140 0 0 {name=p1 lab=in}
C {devices/opin.sym} 800 -230 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -100 -300 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -100 100 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -100 -360 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 160 0 0 {name=p6 lab=vss}
T {current source} -20 -440 0 0 0.3 0.3 {}
T {Five units of the bias cell's 100 uA PMOS. L 0.3 um keeps the output
conductance low at the top of the range, where Vsd falls to 0.19 V at ss_cold.} -20 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mi l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 20 -330 20 -360 {lab=vdd}
N 20 -270 20 -230 {lab=out}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lb1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=Mi2 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 160 -330 160 -360 {lab=vdd}
N 160 -270 160 -230 {lab=out}
C {devices/lab_pin.sym} 160 -300 0 1 {name=lb2 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 0 {name=lg2 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=Mi3 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 300 -330 300 -360 {lab=vdd}
N 300 -270 300 -230 {lab=out}
C {devices/lab_pin.sym} 300 -300 0 1 {name=lb3 lab=vdd}
C {devices/lab_pin.sym} 260 -300 0 0 {name=lg3 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=Mi4 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 440 -330 440 -360 {lab=vdd}
N 440 -270 440 -230 {lab=out}
C {devices/lab_pin.sym} 440 -300 0 1 {name=lb4 lab=vdd}
C {devices/lab_pin.sym} 400 -300 0 0 {name=lg4 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=Mi5 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
N 580 -330 580 -360 {lab=vdd}
N 580 -270 580 -230 {lab=out}
C {devices/lab_pin.sym} 580 -300 0 1 {name=lb5 lab=vdd}
C {devices/lab_pin.sym} 540 -300 0 0 {name=lg5 lab=vbp}
N -100 -300 -20 -300 {lab=vbp}
N -100 -360 20 -360 {lab=vdd}
N 20 -360 160 -360 {lab=vdd}
N 160 -360 300 -360 {lab=vdd}
N 300 -360 440 -360 {lab=vdd}
N 440 -360 580 -360 {lab=vdd}
N 20 -230 160 -230 {lab=out}
N 160 -230 300 -230 {lab=out}
N 300 -230 440 -230 {lab=out}
N 440 -230 580 -230 {lab=out}
N 580 -230 640 -230 {lab=out}
N 640 -230 800 -230 {lab=out}
T {follower} 210 -200 0 0 0.3 0.3 {}
T {Widest that keeps its gate capacitance
under Cs/3, for the lowest Vsg and the most
headroom left to Mi. Well on its source.} 210 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -140 0 0 {name=Mp l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.3p ad=22.8p ps=139.7u pd=129.1u}
N -100 -140 120 -140 {lab=in}
N 160 -170 160 -200 {lab=out}
N 160 -200 160 -230 {lab=out}
N 160 -140 190 -140 {lab=out}
N 190 -140 190 -200 {lab=out}
N 190 -200 160 -200 {lab=out}
N 160 -110 160 40 {lab=d}
C {devices/lab_pin.sym} 160 0 0 0 {name=ld lab=d}
T {drain bootstrap} 760 -180 0 0 0.3 0.3 {}
T {L 0.3 um: its gate capacitance is most of the load
on d, and at 0.5 um the d loop left a 140 ps tail in
hold. W 100 um keeps Vgs low enough for Mk's
headroom at ff_hot. Its 500 uA is ten times the
output's peak C dv/dt at full scale.} 760 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -110 0 0 {name=Mn l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
N 640 -230 640 -110 {lab=out}
N 640 -110 680 -110 {lab=out}
N 720 -140 720 -170 {lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 1 {name=lnd lab=vdd}
C {devices/lab_pin.sym} 720 -110 0 1 {name=lnb lab=vss}
N 720 -80 720 40 {lab=d}
T {sink} -20 200 0 0 0.3 0.3 {}
T {Ten units of the bias cell's 100 uA NMOS, Mi's 500 uA plus 500 uA for Mn.
L 0.5 um as in the bias cell, which the units must match.} -20 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mk l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 20 70 20 40 {lab=d}
N 20 130 20 160 {lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=lkb1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 100 0 0 {name=Mk2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 140 70 140 40 {lab=d}
N 140 130 140 160 {lab=vss}
C {devices/lab_pin.sym} 140 100 0 1 {name=lkb2 lab=vss}
C {devices/lab_pin.sym} 100 100 0 0 {name=lkg2 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=Mk3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 260 70 260 40 {lab=d}
N 260 130 260 160 {lab=vss}
C {devices/lab_pin.sym} 260 100 0 1 {name=lkb3 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=lkg3 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=Mk4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 380 70 380 40 {lab=d}
N 380 130 380 160 {lab=vss}
C {devices/lab_pin.sym} 380 100 0 1 {name=lkb4 lab=vss}
C {devices/lab_pin.sym} 340 100 0 0 {name=lkg4 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=Mk5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 500 70 500 40 {lab=d}
N 500 130 500 160 {lab=vss}
C {devices/lab_pin.sym} 500 100 0 1 {name=lkb5 lab=vss}
C {devices/lab_pin.sym} 460 100 0 0 {name=lkg5 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mk6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 620 70 620 40 {lab=d}
N 620 130 620 160 {lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=lkb6 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=lkg6 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=Mk7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 740 70 740 40 {lab=d}
N 740 130 740 160 {lab=vss}
C {devices/lab_pin.sym} 740 100 0 1 {name=lkb7 lab=vss}
C {devices/lab_pin.sym} 700 100 0 0 {name=lkg7 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=Mk8 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 860 70 860 40 {lab=d}
N 860 130 860 160 {lab=vss}
C {devices/lab_pin.sym} 860 100 0 1 {name=lkb8 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=lkg8 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 100 0 0 {name=Mk9 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 980 70 980 40 {lab=d}
N 980 130 980 160 {lab=vss}
C {devices/lab_pin.sym} 980 100 0 1 {name=lkb9 lab=vss}
C {devices/lab_pin.sym} 940 100 0 0 {name=lkg9 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=Mk10 l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
N 1100 70 1100 40 {lab=d}
N 1100 130 1100 160 {lab=vss}
C {devices/lab_pin.sym} 1100 100 0 1 {name=lkb10 lab=vss}
C {devices/lab_pin.sym} 1060 100 0 0 {name=lkg10 lab=vbn}
N -100 100 -20 100 {lab=vbn}
N 20 40 140 40 {lab=d}
N 140 40 160 40 {lab=d}
N 160 40 260 40 {lab=d}
N 260 40 380 40 {lab=d}
N 380 40 500 40 {lab=d}
N 500 40 620 40 {lab=d}
N 620 40 720 40 {lab=d}
N 720 40 740 40 {lab=d}
N 740 40 860 40 {lab=d}
N 860 40 980 40 {lab=d}
N 980 40 1100 40 {lab=d}
N -100 160 20 160 {lab=vss}
N 20 160 140 160 {lab=vss}
N 140 160 260 160 {lab=vss}
N 260 160 380 160 {lab=vss}
N 380 160 500 160 {lab=vss}
N 500 160 620 160 {lab=vss}
N 620 160 740 160 {lab=vss}
N 740 160 860 160 {lab=vss}
N 860 160 980 160 {lab=vss}
N 980 160 1100 160 {lab=vss}
