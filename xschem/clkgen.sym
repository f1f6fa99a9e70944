v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -45 80 -45 {}
L 4 60 -15 80 -15 {}
L 4 60 15 80 15 {}
L 4 60 45 80 45 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
B 5 77.5 -47.5 82.5 -42.5 {name=trk dir=out}
B 5 77.5 -17.5 82.5 -12.5 {name=trkb dir=out}
B 5 77.5 12.5 82.5 17.5 {name=hld dir=out}
B 5 77.5 42.5 82.5 47.5 {name=hldb dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {clk} -55 -26 0 0 0.2 0.2 {}
T {pd} -55 14 0 0 0.2 0.2 {}
T {trk} 55 -51 0 1 0.2 0.2 {}
T {trkb} 55 -21 0 1 0.2 0.2 {}
T {hld} 55 9 0 1 0.2 0.2 {}
T {hldb} 55 39 0 1 0.2 0.2 {}
T {vdd} 4 -66 0 0 0.2 0.2 {}
T {vss} 4 54 0 0 0.2 0.2 {}
T {@symname} -55 -66 0 0 0.2 0.2 {}
T {@name} -55 74 0 0 0.2 0.2 {}
