v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vs}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=trk}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=trkb}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=hld}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=hldb}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msw l=0.15u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
T {main switch, Ron near 20 ohm, L 0.15u cuts hold leakage} -60 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vin}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cb model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
T {boost cap 1.4 pF keeps Vgs above 0.88 VDD} 340 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 lab=top}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 lab=bot}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mpass l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {charges g within 0.2 ns of track start} 740 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=g}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 lab=pg}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=top}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mpp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {weak, holds pg at top once g is low} 1140 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=pg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=g}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=top}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=Ck model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
T {80 fF kick, turns the pass device off before g falls} 1540 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l15 lab=trkb}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l16 lab=pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mkc l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {cascode, pg rises above VDD} -60 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 220 0 1 {name=l17 lab=pg}
C {devices/lab_pin.sym} -20 250 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l19 lab=k}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=Mk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {holds pg at bot in track} 340 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 220 0 1 {name=l21 lab=k}
C {devices/lab_pin.sym} 380 250 0 0 {name=l22 lab=trk}
C {devices/lab_pin.sym} 420 280 0 1 {name=l23 lab=bot}
C {devices/lab_pin.sym} 420 250 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=Mbin l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {bot to vin, catches bot early at track start} 740 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 220 0 1 {name=l25 lab=vin}
C {devices/lab_pin.sym} 780 250 0 0 {name=l26 lab=g}
C {devices/lab_pin.sym} 820 280 0 1 {name=l27 lab=bot}
C {devices/lab_pin.sym} 820 250 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=Cbp model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
T {100 fF, steadies bot at track start} 1140 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 220 0 1 {name=l29 lab=bot}
C {devices/lab_pin.sym} 1200 280 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=Mbd l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {takes back the channel charge of Mbg2} 1540 295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l31 lab=bot}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l32 lab=trk}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l33 lab=bot}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mx l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {senses g below bot plus Vt} -60 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} -20 500 0 0 {name=l36 lab=g}
C {devices/lab_pin.sym} 20 530 0 1 {name=l37 lab=bot}
C {devices/lab_pin.sym} 20 500 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=Mxp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
T {x pull-up in gap and hold, sized for ss_cold} 340 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 530 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 380 500 0 0 {name=l40 lab=trk}
C {devices/lab_pin.sym} 420 470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 420 500 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=Mxn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {fast x pull-up, its trkb edge cancels the kick from Mxp} 740 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 470 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l44 lab=trkb}
C {devices/lab_pin.sym} 820 530 0 1 {name=l45 lab=x}
C {devices/lab_pin.sym} 820 500 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mxk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {clears x as track starts} 1140 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l47 lab=x}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l48 lab=trk}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l49 lab=bot}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=Mbg2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
T {blocks bot leakage in track} 1540 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l51 lab=bot}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l52 lab=trkb}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l53 lab=b2}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=Mbg l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
T {grounds bot fast enough for top to follow g} 1940 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l55 lab=b2}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l56 lab=x}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mgc l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
T {cascode, twice Mgp so g2 stays up while g is high} -60 795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 720 0 1 {name=l59 lab=g}
C {devices/lab_pin.sym} -20 750 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l61 lab=g2}
C {devices/lab_pin.sym} 20 750 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=Mgp l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
T {g pull-down, g below 50 mV as hld settles at ss_cold} 340 795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 720 0 1 {name=l63 lab=g2}
C {devices/lab_pin.sym} 380 750 0 0 {name=l64 lab=trkb}
C {devices/lab_pin.sym} 420 780 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 420 750 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 750 0 0 {name=Cgc model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
T {6 fF, cancels the Mgp kick on g at track start} 740 795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 720 0 1 {name=l67 lab=trk}
C {devices/lab_pin.sym} 800 780 0 1 {name=l68 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=Mpre l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {precharges g from vdd at track start} 1140 795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l70 lab=trk}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l71 lab=m}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=Mprec l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {cascode for the precharge} 1540 795 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l73 lab=g}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l75 lab=m}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mc l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
T {recharges 1.4 pF within the hold phase} -60 1045 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l77 lab=top}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l78 lab=cg}
C {devices/lab_pin.sym} 20 970 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l80 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=Mcu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {keeps the charger off outside hold} 340 1045 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l81 lab=cg}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l82 lab=pg}
C {devices/lab_pin.sym} 420 970 0 1 {name=l83 lab=top}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l84 lab=top}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Mcc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {cascode, cg rises above VDD} 740 1045 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 970 0 1 {name=l85 lab=cg}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l87 lab=c2}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Mch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {charger on with hld, slow edge for little kick on top} 1140 1045 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l89 lab=c2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l90 lab=hld}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l92 lab=vss}
