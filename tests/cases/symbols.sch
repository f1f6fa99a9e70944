v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {clkgen.sym} 0 0 0 0 {name=x1}
C {bias.sym} 300 0 0 0 {name=x2}
C {bootswitch.sym} 600 0 0 0 {name=x3}
C {follower.sym} 900 0 0 0 {name=x4}
C {th_core.sym} 1200 0 0 0 {name=x5}
C {haylock.sym} 1500 0 0 0 {name=x6}
