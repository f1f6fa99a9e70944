v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -340 -260 0 0 {name=p3 lab=trk}
C {devices/opin.sym} -340 -240 0 0 {name=p4 lab=trkb}
C {devices/opin.sym} -340 -220 0 0 {name=p5 lab=hld}
C {devices/opin.sym} -340 -200 0 0 {name=p6 lab=hldb}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
T {clk is loaded with about 140 fF, most of it the gates of M7 and M11. It comes
from a 50 ohm source, so the first gate is made wide for a short,
well defined delay to the falling edge of trk.} -400 -120 0 0 0.2 0.2 {}
T {power-down buffer} -140 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {static} 110 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pd_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {static} 110 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=pd_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {hold request} 260 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
T {sets the fall of hld} 410 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=hold_req}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {power-down only} 710 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=pd_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=hold_req}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {drives M13 and M16} 410 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 170 0 1 {name=l17 lab=hold_req}
C {devices/lab_pin.sym} 280 200 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 320 230 0 1 {name=l19 lab=req_s}
C {devices/lab_pin.sym} 320 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
T {static gate, wide} 410 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 370 0 1 {name=l21 lab=req_s}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 lab=pd_n}
C {devices/lab_pin.sym} 320 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {track gate} 860 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=0.13u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.96p ad=8.96p ps=52.48u pd=52.48u}
T {clk fall to trk fall,
drives M17 to M20} 1010 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 lab=trk_n}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {never switches first} 1310 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=hld_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=trk_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {power-down only} 1610 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l34 lab=pd_n}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l35 lab=trk_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M10 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
T {last input on top,
sets the rising gap} 1010 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 170 0 1 {name=l37 lab=trk_n}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=hld_n}
C {devices/lab_pin.sym} 920 230 0 1 {name=l39 lab=trk_s1}
C {devices/lab_pin.sym} 920 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M11 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
T {same as M10} 1010 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 1 {name=l41 lab=trk_s1}
C {devices/lab_pin.sym} 880 400 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 920 430 0 1 {name=l43 lab=trk_s2}
C {devices/lab_pin.sym} 920 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M12 l=0.13u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.84p ad=10.64p ps=69.92u pd=61.32u}
T {static gate, twice as wide
to shorten the stack} 1010 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 1 {name=l45 lab=trk_s2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l46 lab=pd_n}
C {devices/lab_pin.sym} 920 630 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l48 lab=vss}
T {hold gate} 1760 -100 0 0 0.3 0.3 {}
T {Both gates take the other gate's output, not the far output stage.
The gap is then one gate delay, near 60 ps, and it tracks the
corners with the drivers.} 1760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M13 l=0.13u w=44u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.96p ad=8.96p ps=52.48u pd=52.48u}
T {same load as M7} 1910 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l50 lab=hold_req}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l51 lab=hld_n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {never switches first} 2210 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l54 lab=trk_n}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l55 lab=hld_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M15 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
T {last input on top,
sets the falling gap} 1910 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l57 lab=hld_n}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l58 lab=trk_n}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l59 lab=hld_s}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M16 l=0.13u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
T {same as M15} 1910 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l61 lab=hld_s}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l62 lab=hold_req}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l64 lab=vss}
T {track drivers} -40 900 0 0 0.3 0.3 {}
T {The pass gate matches the delay of M19 and M20, so trkb
crosses within a few ps of trk on both edges.} -40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M17 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.71p ad=2.66p ps=23.12u pd=15.52u}
T {pass gate, with M18} 110 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 970 0 1 {name=l65 lab=trk_pass}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 lab=trk_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M18 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=7.44p ps=43.72u pd=43.72u}
T {carries the top of
the rising edge} 110 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l69 lab=trk_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l71 lab=trk_pass}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M19 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
T {splitter, sized
against the pass gate} 410 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 970 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l74 lab=trk_n}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l75 lab=trk_inv}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M20 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.71p ad=2.66p ps=23.12u pd=15.52u}
T {splitter} 410 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l77 lab=trk_inv}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l78 lab=trk_n}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M21 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
T {250 fF load} 710 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 970 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l82 lab=trk_pass}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l83 lab=trk}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M22 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
T {sampling edge} 710 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l85 lab=trk}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l86 lab=trk_pass}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M23 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
T {same as M21} 1010 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 970 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l90 lab=trk_inv}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l91 lab=trkb}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M24 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
T {same as M22} 1010 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l93 lab=trkb}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l94 lab=trk_inv}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l96 lab=vss}
T {hold drivers} 1160 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M25 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.71p ad=2.66p ps=23.12u pd=15.52u}
T {same as M17} 1310 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l97 lab=hld_pass}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l99 lab=hld_n}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M26 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.44p ad=7.44p ps=43.72u pd=43.72u}
T {same as M18} 1310 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l101 lab=hld_n}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l103 lab=hld_pass}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M27 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
T {same as M19} 1610 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l106 lab=hld_n}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l107 lab=hld_inv}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M28 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.71p ad=2.66p ps=23.12u pd=15.52u}
T {same as M20} 1610 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l109 lab=hld_inv}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l110 lab=hld_n}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=M29 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
T {same as M21} 1910 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l114 lab=hld_pass}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l115 lab=hld}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=M30 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
T {same as M22} 1910 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l117 lab=hld}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l118 lab=hld_pass}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=M31 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
T {same as M21} 2210 980 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l122 lab=hld_inv}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l123 lab=hldb}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M32 l=0.13u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
T {same as M22} 2210 1180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l125 lab=hldb}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l126 lab=hld_inv}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l128 lab=vss}
