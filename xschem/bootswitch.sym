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
L 4 -80 -45 -60 -45 {}
L 4 60 -45 80 -45 {}
L 4 -80 -5 -60 -5 {}
L 4 -80 15 -60 15 {}
L 4 -80 35 -60 35 {}
L 4 -80 55 -60 55 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -82.5 -47.5 -77.5 -42.5 {name=vin dir=inout}
B 5 77.5 -47.5 82.5 -42.5 {name=vs dir=inout}
B 5 -82.5 -7.5 -77.5 -2.5 {name=trk dir=in}
B 5 -82.5 12.5 -77.5 17.5 {name=trkb dir=in}
B 5 -82.5 32.5 -77.5 37.5 {name=hld dir=in}
B 5 -82.5 52.5 -77.5 57.5 {name=hldb dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vin} -55 -51 0 0 0.2 0.2 {}
T {vs} 55 -51 0 1 0.2 0.2 {}
T {trk} -55 -11 0 0 0.2 0.2 {}
T {trkb} -55 9 0 0 0.2 0.2 {}
T {hld} -55 29 0 0 0.2 0.2 {}
T {hldb} -55 49 0 0 0.2 0.2 {}
T {vdd} 4 -66 0 0 0.2 0.2 {}
T {vss} 4 54 0 0 0.2 0.2 {}
T {@symname} 5 -30 0 0 0.2 0.2 {}
T {@name} -55 74 0 0 0.2 0.2 {}
