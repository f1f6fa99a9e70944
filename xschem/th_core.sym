v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vinp dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vinn dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=outp dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trk dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trkb dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=hld dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=hldb dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=vbp dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=vbn dir=in}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {vinp} -75 -86 0 0 0.2 0.2 {}
T {vinn} -75 -66 0 0 0.2 0.2 {}
T {outp} 75 -86 0 1 0.2 0.2 {}
T {outn} 75 -66 0 1 0.2 0.2 {}
T {trk} -75 -26 0 0 0.2 0.2 {}
T {trkb} -75 -6 0 0 0.2 0.2 {}
T {hld} -75 14 0 0 0.2 0.2 {}
T {hldb} -75 34 0 0 0.2 0.2 {}
T {vbp} -75 64 0 0 0.2 0.2 {}
T {vbn} -75 84 0 0 0.2 0.2 {}
T {vdd} 4 -106 0 0 0.2 0.2 {}
T {vss} 4 94 0 0 0.2 0.2 {}
T {@symname} 5 -20 0 0 0.2 0.2 {}
T {@name} -75 114 0 0 0.2 0.2 {}
