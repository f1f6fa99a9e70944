v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vinp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vinn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=pd_clk dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pd_bias dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=iref dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {vinp} -75 -66 0 0 0.2 0.2 {}
T {vinn} -75 -46 0 0 0.2 0.2 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
T {pd_clk} -75 14 0 0 0.2 0.2 {}
T {pd_bias} -75 34 0 0 0.2 0.2 {}
T {iref} -75 64 0 0 0.2 0.2 {}
T {outp} 75 -66 0 1 0.2 0.2 {}
T {outn} 75 -46 0 1 0.2 0.2 {}
T {vdd} 4 -86 0 0 0.2 0.2 {}
T {vss} 4 74 0 0 0.2 0.2 {}
T {@symname} 5 -20 0 0 0.2 0.2 {}
T {@name} -75 94 0 0 0.2 0.2 {}
