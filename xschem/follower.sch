v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -340 -280 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {current source} -140 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mi l=0.3u w=40u ng=8 m=5 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {5 bias units of 100 uA. L 0.3 um keeps the
output conductance low enough for the gain and
HD3 at ss_cold, where Vsd is near 0.19 V at the top.} 60 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {follower, well on its source} -140 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mp l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=24.3p ad=22.8p ps=139.7u pd=129.1u}
T {Widest that keeps its gate capacitance
under Cs/3, for the lowest Vsg and the most
headroom left to Mi.} 60 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=out}
T {drain bootstrap} 360 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mn l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
T {Wide for a low Vgs, so d leaves Mk its
headroom at the bottom of the range at ff_hot.} 560 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=out}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 lab=d}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
T {sink} -140 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mk l=0.5u w=30u ng=6 m=9 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
T {9 bias units, Mi plus Mn. L 0.5 um holds
the current as d swings.} 60 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=d}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
