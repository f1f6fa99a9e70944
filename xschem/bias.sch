v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -400 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -500 -380 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -440 -360 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -440 -340 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} -500 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -500 -300 0 0 {name=p6 lab=vss}
T {reference input} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mpass l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
T {Opens the reference path in power-down.
Wide, because its Vsg is only v(iref).} 50 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=cas}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mrefc l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
T {Cascode diode, matches Mcopyc. Twice
the unit width keeps iref low.} 50 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=cas}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=cas}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=Mref l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
T {One Mk unit, 100 uA} 50 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {vbp branch} 300 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mdiop l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {One Mi unit, 100 uA} 450 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mcopyc l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.9p ad=11.4p ps=75.16u pd=64.56u}
T {Holds Mcopy at the Vds of Mref, because
vbp sits 0.3 to 0.4 V higher than vbn.} 450 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=cas}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=copy}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Mcopy l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.2p ad=5.7p ps=42.88u pd=32.28u}
T {One Mk unit} 450 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l21 lab=copy}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=vss}
T {power-down} 800 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Minvp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l27 lab=pdb}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=Minvn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l29 lab=pdb}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Mpark l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {Parks iref at vdd, so a reference from vdd
carries no current. Wide, because an ideal
source pushes its 100 uA back through it.} 1250 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l34 lab=pdb}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l35 lab=iref}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=Moffp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {Turns every Mi off} 1250 -140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l38 lab=pdb}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=Moffn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {Turns every Mk off} 1250 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l41 lab=vbn}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l42 lab=pd}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Moffc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {Turns both cascodes off} 1250 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l45 lab=cas}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=pd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=vss}
