v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=iref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=pd dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vbp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {iref} -55 -26 0 0 0.2 0.2 {}
T {pd} -55 14 0 0 0.2 0.2 {}
T {vbp} 55 -26 0 1 0.2 0.2 {}
T {vbn} 55 14 0 1 0.2 0.2 {}
T {vdd} 4 -46 0 0 0.2 0.2 {}
T {vss} 4 34 0 0 0.2 0.2 {}
T {@symname} -55 -66 0 0 0.2 0.2 {}
T {@name} -55 54 0 0 0.2 0.2 {}
