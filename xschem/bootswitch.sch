v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1860 -500 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 1860 -590 0 0 {name=p2 lab=vs}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=trk}
C {devices/ipin.sym} -400 -470 0 0 {name=p4 lab=trkb}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=hld}
C {devices/ipin.sym} -400 -410 0 0 {name=p6 lab=hldb}
C {devices/iopin.sym} -100 -880 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -350 0 1 {name=p8 lab=vss}
N -100 -880 120 -880 {lab=vdd}
T {charger} -60 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -750 0 0 {name=Mc l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
N 120 -880 120 -780 {lab=vdd}
N 120 -750 140 -750 {lab=top}
N 140 -750 140 -720 {lab=top}
N 140 -720 120 -720 {lab=top}
T {recharges 1.4 pF
within the hold phase} -280 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=Mcu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l1 lab=pg}
N 420 -600 440 -600 {lab=top}
N 440 -600 440 -630 {lab=top}
N 440 -630 420 -630 {lab=top}
N 420 -630 420 -680 {lab=top}
T {keeps the charger
off outside hold} 440 -560 0 0 0.2 0.2 {}
N 420 -570 420 -525 {lab=cg}
N 420 -525 420 -480 {lab=cg}
N 420 -525 40 -525 {lab=cg}
N 40 -525 40 -750 {lab=cg}
N 40 -750 80 -750 {lab=cg}
C {devices/lab_pin.sym} 40 -525 0 0 {name=l2 lab=cg}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -450 0 0 {name=Mcc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l4 lab=vss}
T {cascode, cg rises
above VDD} 440 -410 0 0 0.2 0.2 {}
N 420 -420 420 -375 {lab=c2}
N 420 -375 420 -330 {lab=c2}
C {devices/lab_pin.sym} 420 -375 0 1 {name=l5 lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=Mch l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l6 lab=hld}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l8 lab=vss}
T {charger on with hld, slow
edge for little kick on top} 440 -260 0 0 0.2 0.2 {}
T {boost capacitor and switch} 1040 -960 0 0 0.3 0.3 {}
N 120 -720 120 -680 {lab=top}
N 120 -680 440 -680 {lab=top}
N 440 -680 1100 -680 {lab=top}
N 1100 -680 1600 -680 {lab=top}
N 1600 -680 2220 -680 {lab=top}
C {devices/lab_pin.sym} 1100 -680 0 1 {name=l9 lab=top}
C {sg13g2_pr/cap_cmim.sym} 1100 -600 0 0 {name=Cb model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
N 1100 -680 1100 -630 {lab=top}
T {boost cap 1.4 pF keeps
Vgs above 0.88 VDD} 1130 -780 0 0 0.2 0.2 {}
N 1100 -570 1100 -500 {lab=bot}
N 950 -500 1100 -500 {lab=bot}
N 1100 -500 1300 -500 {lab=bot}
N 1300 -500 1360 -500 {lab=bot}
C {devices/lab_pin.sym} 950 -500 0 0 {name=l10 lab=bot}
C {sg13g2_pr/cap_cmim.sym} 950 -440 0 0 {name=Cbp model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
N 950 -500 950 -470 {lab=bot}
C {devices/lab_pin.sym} 950 -410 0 1 {name=l11 lab=vss}
T {250 fF, steadies bot at track
start and as g falls fast} 860 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -420 0 0 {name=Mbg2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.7p ps=21.36u pd=10.68u}
C {devices/lab_pin.sym} 1060 -420 0 0 {name=l12 lab=smp}
C {devices/lab_pin.sym} 1100 -420 0 1 {name=l13 lab=vss}
N 1100 -500 1100 -450 {lab=bot}
N 1100 -390 1100 -345 {lab=b2}
N 1100 -345 1100 -300 {lab=b2}
C {devices/lab_pin.sym} 1100 -345 0 1 {name=l14 lab=b2}
T {on smp, so bot is grounded
only as g falls} 1150 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -270 0 0 {name=Mbg l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {devices/lab_pin.sym} 1060 -270 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l17 lab=vss}
T {grounds bot fast enough
for top to follow g} 1040 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -420 0 0 {name=Mbd l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1260 -420 0 0 {name=l18 lab=trk}
C {devices/lab_pin.sym} 1300 -420 0 1 {name=l19 lab=vss}
N 1300 -500 1300 -450 {lab=bot}
N 1300 -390 1300 -370 {lab=bot}
N 1300 -370 1360 -370 {lab=bot}
N 1360 -370 1360 -500 {lab=bot}
T {takes back the channel
charge of Mbg2} 1310 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -650 0 0 {name=Mpass l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {devices/lab_pin.sym} 1560 -650 0 0 {name=l20 lab=pg}
N 1600 -650 1620 -650 {lab=top}
N 1620 -650 1620 -680 {lab=top}
T {16 um: g settles within
the track phase at ss_cold} 1540 -760 0 0 0.2 0.2 {}
N 1600 -620 1600 -560 {lab=g}
N 1600 -560 1680 -560 {lab=g}
N 1680 -560 1700 -560 {lab=g}
N 1700 -560 1740 -560 {lab=g}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l21 lab=g}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -560 0 0 {name=Msw l=0.15u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {devices/lab_pin.sym} 1780 -560 0 1 {name=l22 lab=vss}
N 1780 -590 1860 -590 {lab=vs}
N 1780 -530 1780 -500 {lab=vin}
N 1780 -500 1780 -470 {lab=vin}
N 1780 -500 1860 -500 {lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -440 0 0 {name=Mbin l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l23 lab=vss}
N 1740 -440 1700 -440 {lab=g}
N 1700 -440 1700 -560 {lab=g}
N 1780 -410 1780 -380 {lab=bot}
N 1780 -380 1450 -380 {lab=bot}
N 1450 -380 1450 -500 {lab=bot}
N 1450 -500 1360 -500 {lab=bot}
T {bot to vin, catches bot
early at track start} 1910 -450 0 0 0.2 0.2 {}
T {main switch, Ron near 20 ohm,
L 0.15u cuts hold leakage} 1820 -640 0 0 0.2 0.2 {}
T {pass device gate} 2160 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -650 0 0 {name=Mpp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2180 -650 0 0 {name=l24 lab=g}
N 2220 -650 2240 -650 {lab=top}
N 2240 -650 2240 -680 {lab=top}
N 2240 -680 2220 -680 {lab=top}
T {weak, holds pg at
top once g is low} 2350 -680 0 0 0.2 0.2 {}
N 2220 -620 2220 -540 {lab=pg}
N 2220 -540 2220 -480 {lab=pg}
N 2220 -540 2520 -540 {lab=pg}
C {devices/lab_pin.sym} 2520 -540 0 1 {name=l25 lab=pg}
C {sg13g2_pr/cap_cmim.sym} 2520 -570 0 0 {name=Ck model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l26 lab=trkb}
T {80 fF kick, turns the pass
device off before g falls} 2620 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -450 0 0 {name=Mkc l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2180 -450 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l28 lab=vss}
N 2220 -420 2220 -375 {lab=k}
N 2220 -375 2220 -330 {lab=k}
C {devices/lab_pin.sym} 2220 -375 0 1 {name=l29 lab=k}
T {cascode, pg rises
above VDD} 2350 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -300 0 0 {name=Mk l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l30 lab=trk}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2220 -270 0 1 {name=l32 lab=bot}
T {pulls pg to bot at track
start, 4 um for ss_cold} 2350 -320 0 0 0.2 0.2 {}
N 60 0 120 0 {lab=vdd}
N 120 0 570 0 {lab=vdd}
N 570 0 1020 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 0 {name=l33 lab=vdd}
T {bot ground switch drive} 40 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=Mxp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 80 60 0 0 {name=l34 lab=trk}
C {devices/lab_pin.sym} 120 60 0 1 {name=l35 lab=vdd}
N 120 0 120 30 {lab=vdd}
T {x pull-up in gap and
hold, sized for ss_cold} 240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 60 0 0 {name=Mxn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 530 60 0 0 {name=l36 lab=trkb}
C {devices/lab_pin.sym} 570 60 0 1 {name=l37 lab=vss}
N 570 0 570 30 {lab=vdd}
T {fast x pull-up, its trkb
edge cancels the kick
from Mxp} 690 30 0 0 0.2 0.2 {}
N 120 90 120 150 {lab=x}
N 120 150 120 210 {lab=x}
N 570 90 570 150 {lab=x}
N 570 150 570 210 {lab=x}
N 120 150 570 150 {lab=x}
N 570 150 650 150 {lab=x}
C {devices/lab_pin.sym} 650 150 0 1 {name=l38 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=Mx l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.02p ps=13.36u pd=6.68u}
C {devices/lab_pin.sym} 80 240 0 0 {name=l39 lab=g}
C {devices/lab_pin.sym} 120 240 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 120 270 0 1 {name=l41 lab=bot}
T {senses g below bot plus Vt;
holds x low against Mxp
until the switch is open} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 240 0 0 {name=Mxk l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 530 240 0 0 {name=l42 lab=trk}
C {devices/lab_pin.sym} 570 240 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 570 270 0 1 {name=l44 lab=bot}
T {clears x as
track starts} 690 210 0 0 0.2 0.2 {}
T {g precharge} 960 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Mpre l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 980 60 0 0 {name=l45 lab=trk}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l46 lab=vss}
N 1020 0 1020 30 {lab=vdd}
T {Mpre precharges g from
vdd at track start,
Mprec is its cascode} 960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 60 0 0 {name=Mprec l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1230 60 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1270 60 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l49 lab=g}
N 1020 90 1020 130 {lab=m}
N 1020 130 1270 130 {lab=m}
N 1270 130 1270 90 {lab=m}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l50 lab=m}
T {g pull-down} 1560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=Mgc l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l53 lab=g}
T {cascode at VDD, so Mgp never
sees more than VDD - Vt} 1380 -40 0 0 0.2 0.2 {}
N 1620 90 1620 150 {lab=g2}
N 1620 150 1620 210 {lab=g2}
N 1620 150 2050 150 {lab=g2}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l54 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=Mgp l=0.13u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=33.36u pd=33.36u}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l55 lab=smp}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l57 lab=vss}
T {the one fast edge: g falls
in about 30 ps at every corner} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 120 0 0 {name=Cgc model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2050 90 0 1 {name=l58 lab=trk}
T {6 fF, cancels the Mgp
kick on g at track start} 2150 110 0 0 0.2 0.2 {}
T {sampling edge} 1560 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=Msp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l90 lab=trk}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Msn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l93 lab=trk}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l95 lab=vss}
N 1620 510 1620 540 {lab=smp}
N 1620 540 1620 570 {lab=smp}
N 1620 540 1700 540 {lab=smp}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l96 lab=smp}
T {rises fast from trk's soft fall;
smp carries Mgp, Mbg2 and its
wire, about twice its input} 1720 450 0 0 0.2 0.2 {}
T {weak, so smp falls softly
at track start, yet holds smp
low as trk falls} 1720 590 0 0 0.2 0.2 {}
