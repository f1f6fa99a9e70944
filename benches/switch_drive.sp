Bootswitch drive at both ends of the input range
.include ../build/netlist/bootswitch.spice

* Two copies of the switch, one at each end of the range, each on its own clock phases:
* 2 ns cycle, 60 ps gaps, 40 ps edges, through 100 ohm as the clock generator drives them
vdd vdd 0 {vdd}
.subckt phases trk trkb hld hldb
vtrk trk_src 0 pulse(0 {vdd} 0.06n 40p 40p 0.9n 2n)
vtrkb trkb_src 0 pulse({vdd} 0 0.06n 40p 40p 0.9n 2n)
vhld hld_src 0 pulse({vdd} 0 0 40p 40p 1.02n 2n)
vhldb hldb_src 0 pulse(0 {vdd} 0 40p 40p 1.02n 2n)
rtrk trk_src trk 100
rtrkb trkb_src trkb 100
rhld hld_src hld 100
rhldb hldb_src hldb 100
.ends

* sampling node load: Cs, the buffer's input and the half-size charge dummy
.subckt sampling_load vs dummy_gate
xcs vs 0 cap_cmim w=17.3u l=17.3u m=1
xcbuf vs 0 cap_cmim w=9.3u l=9.3u m=1
xdummy vs dummy_gate vs 0 sg13_lv_nmos w=20u l=0.15u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends

* bottom of the range
xphl trkl trkbl hldl hldbl phases
vlow low 0 0.075
rlow low vinl 50
xlow vinl vsl trkl trkbl hldl hldbl vdd 0 bootswitch
xloadl vsl hldl sampling_load

* top of the range
xpht trkt trkbt hldt hldbt phases
vtop top 0 0.325
rtop top vint 50
xtop vint vst trkt trkbt hldt hldbt vdd 0 bootswitch
xloadt vst hldt sampling_load

.control
* the switch's drive late in the third track phase, as the bootswitch bench reads it
save v(vdd) v(vinl) v(vint) v(xlow.g) v(xtop.g)
tran 5p 5n 0 5p
let drive_low = v(xlow.g) - v(vinl)
let drive_top = v(xtop.g) - v(vint)
meas tran vgs_low find drive_low at=4.98n
meas tran vgs_top find drive_top at=4.98n
meas tran supply find v(vdd) at=4.98n
let vgs_fall_mv = (vgs_low - vgs_top) * 1e3
let vgs_top_over_vdd = vgs_top / supply
print vgs_low vgs_top vgs_fall_mv vgs_top_over_vdd
.endc
.end
