v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -60 -260 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 540 -140 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 440 -150 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} 440 0 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -260 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -260 -270 0 1 {name=p6 lab=vss}
T {reference diodes} -60 -330 0 0 0.3 0.3 {}
T {vbp branch} 260 -330 0 0 0.3 0.3 {}
T {power-down} 560 -330 0 0 0.3 0.3 {}
N -60 -260 20 -260 {lab=iref}
N 20 -260 20 -230 {lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mpass l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
T {Opens the reference path in
power-down. Wide, because its
Vsg is only v(iref).} -210 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
N 20 -170 20 -140 {lab=cas}
N 20 -140 20 -110 {lab=cas}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=Mrefc l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
T {Cascode diode, matches Mcopyc.
Twice the unit width keeps
iref low.} -210 -110 0 0 0.2 0.2 {}
N -40 -140 20 -140 {lab=cas}
N -40 -140 -40 -80 {lab=cas}
N -40 -80 -20 -80 {lab=cas}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vss}
N 20 -50 20 0 {lab=vbn}
N 20 0 20 30 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mref l=0.5u w=25.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=4.845p ps=36.88u pd=27.78u}
T {0.85 of an Mk unit at 100 uA, so each
Mk unit carries about 118 uA} -210 50 0 0 0.2 0.2 {}
N -40 0 20 0 {lab=vbn}
N -40 0 -40 60 {lab=vbn}
N -40 60 -20 60 {lab=vbn}
C {devices/lab_pin.sym} 20 60 0 1 {name=l5 lab=vss}
N 20 90 20 120 {lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l6 lab=vss}
N 20 -140 240 -140 {lab=cas}
C {devices/lab_pin.sym} 240 -140 0 1 {name=l33 lab=cas}
N 240 -140 240 -80 {lab=cas}
N 240 -80 280 -80 {lab=cas}
N 20 0 240 0 {lab=vbn}
N 240 0 240 60 {lab=vbn}
N 240 60 280 60 {lab=vbn}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l7 lab=vdd}
N 320 -260 320 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=Mdiop l=0.3u w=34u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.735p ad=6.46p ps=46.14u pd=37.04u}
T {0.85 of an Mi unit at 100 uA, so each
Mi unit carries about 118 uA. Same fingers
and length as the unit, narrower.} 420 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
N 320 -170 320 -150 {lab=vbp}
N 320 -150 320 -110 {lab=vbp}
N 260 -150 320 -150 {lab=vbp}
N 260 -200 260 -150 {lab=vbp}
N 260 -200 280 -200 {lab=vbp}
N 320 -150 440 -150 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=Mcopyc l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
T {Holds Mcopy at the Vds of Mref,
because vbp sits 0.3 to 0.4 V
higher than vbn.} 420 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l9 lab=vss}
N 320 -50 320 30 {lab=copy}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l34 lab=copy}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=Mcopy l=0.5u w=25.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=4.845p ps=36.88u pd=27.78u}
T {Same as Mref} 420 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 60 0 1 {name=l10 lab=vss}
N 320 90 320 120 {lab=vss}
C {devices/lab_pin.sym} 320 120 0 0 {name=l11 lab=vss}
N 240 0 440 0 {lab=vbn}
N 540 -140 560 -140 {lab=pd}
N 560 -200 560 -140 {lab=pd}
N 560 -140 560 -80 {lab=pd}
N 560 -200 580 -200 {lab=pd}
N 560 -80 580 -80 {lab=pd}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l12 lab=vdd}
N 620 -260 620 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=Minvp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l13 lab=vdd}
N 620 -170 620 -140 {lab=pdb}
N 620 -140 620 -110 {lab=pdb}
N 620 -140 680 -140 {lab=pdb}
C {devices/lab_pin.sym} 680 -140 0 1 {name=l14 lab=pdb}
T {Narrow PMOS: pd's edge
couples into pdb through it} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=Minvn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l15 lab=vss}
N 620 -50 620 -20 {lab=vss}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l17 lab=vdd}
N 820 -260 820 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mpark l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {Parks iref at vdd, so a reference
from vdd carries no current. Wide,
because an ideal source pushes its
100 uA back through it.} 750 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l19 lab=vdd}
N 820 -170 820 -140 {lab=iref}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l20 lab=iref}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l21 lab=vdd}
N 1020 -260 1020 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Moffp l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
T {Turns every Mi off. Its 40u of gate
holds pdb within the limit at pd's edge} 960 -120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l23 lab=vdd}
N 1020 -170 1020 -140 {lab=vbp}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l24 lab=vbp}
N 820 0 820 30 {lab=vbn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l25 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=Moffn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.4u pd=8.76u}
T {Turns every Mk off. vbn falls
while Mcopyc still holds copy
up, so copy never floats below
ground in power-down} 760 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 780 60 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 820 60 0 1 {name=l27 lab=vss}
N 820 90 820 120 {lab=vss}
C {devices/lab_pin.sym} 820 120 0 0 {name=l28 lab=vss}
N 1020 0 1020 30 {lab=cas}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l29 lab=cas}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Moffc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {Turns both cascodes off,
slowly, after vbn} 960 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 60 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l31 lab=vss}
N 1020 90 1020 120 {lab=vss}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l32 lab=vss}
