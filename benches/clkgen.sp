Clock generator block bench

.include ../build/netlist/clkgen.spice

vdd vdd 0 {vdd}

* clock and power-down from 50 ohm, 30 ps edges
* clk falls at 2k+2 ns; pd rises in mid-track at 21.5 ns and falls in hold at 32.5 ns
vclk clk_src 0 pulse(0 {vdd} 1n 30p 30p 970p 2n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 21.5n 0 21.53n {vdd} 32.5n {vdd} 32.53n 0)
rpd pd_src pd 50

xclkgen clk pd trk trkb hld hldb vdd 0 clkgen

* the next stage: both switches with their sampling loads, and the wire from here to the core
.include ../build/netlist/th_core.spice
cwtrk trk 0 45f
cwtrkb trkb 0 45f
cwhld hld 0 45f
cwhldb hldb 0 45f

* Cs, the buffer's input and the half-size charge dummy on hld
.subckt sampling_load vs dummy_gate
xcs vs 0 cap_cmim w=17.3u l=17.3u m=1
xcbuf vs 0 cap_cmim w=9.3u l=9.3u m=1
xdummy vs dummy_gate vs 0 sg13_lv_nmos w=20u l=0.15u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends

* full-scale 242.1875 MHz on the two sides through 50 ohm
vsigp sigp 0 sin(0.2 0.125 242.1875meg)
vsign sign 0 sin(0.2 -0.125 242.1875meg)
rsigp sigp vinp 50
rsign sign vinn 50
xswp vinp vsp trk trkb hld hldb vdd 0 bootswitch
xswn vinn vsn trk trkb hld hldb vdd 0 bootswitch
xloadp vsp hld sampling_load
xloadn vsn hld sampling_load

.tran 1p 38n

.control
define mx(a,b) (a+b+abs(a-b))/2
run
set filetype=binary
write stress.raw
let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* a failed meas keeps its old value, so each starts from a value that fails plainly
let delay = 1
let t_trk_fall = 0
let t_trkb_rise = 1
let t_trk_rise = 0
let t_trkb_fall = 1
let t_hld_rise = 0
let t_hld_fall = 1
let t_hldb_fall = 1
let t_hldb_rise = 0
let t_clk_rise = 1
let t_pd_trk_fall = 0
let t_pd_hld_rise = 0
let edge_trk_fall = 1
let edge_trk_rise = 1
let edge_trkb_fall = 1
let edge_trkb_rise = 1
let edge_hld_fall = 1
let edge_hld_rise = 1
let edge_hldb_fall = 1
let edge_hldb_rise = 1
let idd_run = 0
let idd_pd = 1
let pd_trk = -1
let pd_trkb = -1
let pd_hld = -1
let pd_hldb = -1
let wake_trk = -1
let wake_hld = -1

* steady cycle, clk falls at 12 ns and rises at 13 ns
meas tran delay trig v(clk) val=$&half fall=1 td=11.5n targ v(trk) val=$&half fall=1 td=11.5n
meas tran t_trk_fall when v(trk)=$&half fall=1 td=11.5n
meas tran t_trkb_rise when v(trkb)=$&half rise=1 td=11.5n
meas tran t_hld_rise when v(hld)=$&half rise=1 td=11.5n
meas tran t_hldb_fall when v(hldb)=$&half fall=1 td=11.5n
meas tran t_clk_rise when v(clk)=$&half rise=1 td=12.5n
meas tran t_hld_fall when v(hld)=$&half fall=1 td=12.5n
meas tran t_hldb_rise when v(hldb)=$&half rise=1 td=12.5n
meas tran t_trk_rise when v(trk)=$&half rise=1 td=12.5n
meas tran t_trkb_fall when v(trkb)=$&half fall=1 td=12.5n

meas tran edge_trk_fall trig v(trk) val=$&high fall=1 td=11.5n targ v(trk) val=$&low fall=1 td=11.5n
meas tran edge_trkb_rise trig v(trkb) val=$&low rise=1 td=11.5n targ v(trkb) val=$&high rise=1 td=11.5n
meas tran edge_hld_rise trig v(hld) val=$&low rise=1 td=11.5n targ v(hld) val=$&high rise=1 td=11.5n
meas tran edge_hldb_fall trig v(hldb) val=$&high fall=1 td=11.5n targ v(hldb) val=$&low fall=1 td=11.5n
meas tran edge_hld_fall trig v(hld) val=$&high fall=1 td=12.5n targ v(hld) val=$&low fall=1 td=12.5n
meas tran edge_hldb_rise trig v(hldb) val=$&low rise=1 td=12.5n targ v(hldb) val=$&high rise=1 td=12.5n
meas tran edge_trk_rise trig v(trk) val=$&low rise=1 td=12.5n targ v(trk) val=$&high rise=1 td=12.5n
meas tran edge_trkb_fall trig v(trkb) val=$&high fall=1 td=12.5n targ v(trkb) val=$&low fall=1 td=12.5n

* sampling instant: the switch gate falls through vin + 0.5 V, both sides
let gdrive_p = v(xswp.g) - v(vinp)
let gdrive_n = v(xswn.g) - v(vinn)
let t_clk_fall = 0
let t_gp = 1
let t_gn = 1
meas tran t_clk_fall when v(clk)=$&half fall=1 td=11.5n
meas tran t_gp when gdrive_p=0.5 fall=1 td=11.5n
meas tran t_gn when gdrive_n=0.5 fall=1 td=11.5n

* fall of the switch gate, 90 to 10% of its level late in track
let g_fall = 1
meas tran g_top find v(xswp.g) at=11.9n
let g_high = 0.9 * g_top
let g_low = 0.1 * g_top
meas tran g_fall trig v(xswp.g) val=$&g_high fall=1 td=11.9n targ v(xswp.g) val=$&g_low fall=1 td=11.9n

* seven whole cycles with the clock running
meas tran idd_run avg i(vdd) from=6n to=20n

* power-down entered in mid-track, then held while clk runs on
meas tran t_pd_trk_fall when v(trk)=$&half fall=1 td=21n
meas tran t_pd_hld_rise when v(hld)=$&half rise=1 td=21n
meas tran idd_pd avg i(vdd) from=24n to=32n
meas tran pd_trk find v(trk) at=31.5n
meas tran pd_trkb find v(trkb) at=31.5n
meas tran pd_hld find v(hld) at=31.5n
meas tran pd_hldb find v(hldb) at=31.5n

* released in hold, the next track phase must come through
meas tran wake_trk find v(trk) at=35.5n
meas tran wake_hld find v(hld) at=36.5n

let ps = 1e12
let delay_ps = delay * ps
let sample_delay_ps = (mx(t_gp, t_gn) - t_clk_fall) * ps
let g_fall_ps = g_fall * ps
let gap_fall_ps = (t_hld_rise - t_trk_fall) * ps
let gap_rise_ps = (t_trk_rise - t_hld_fall) * ps
let hld_delay_ps = (t_hld_fall - t_clk_rise) * ps
let skew_trk_ps = abs(t_trk_fall - t_trkb_rise) * ps
let skew_trk_rise_ps = abs(t_trk_rise - t_trkb_fall) * ps
let skew_hld_ps = abs(t_hld_fall - t_hldb_rise) * ps
let skew_hld_rise_ps = abs(t_hld_rise - t_hldb_fall) * ps
let edge_trk_fall_ps = edge_trk_fall * ps
let edge_trk_rise_ps = edge_trk_rise * ps
let edge_trkb_fall_ps = edge_trkb_fall * ps
let edge_trkb_rise_ps = edge_trkb_rise * ps
let edge_hld_fall_ps = edge_hld_fall * ps
let edge_hld_rise_ps = edge_hld_rise * ps
let edge_hldb_fall_ps = edge_hldb_fall * ps
let edge_hldb_rise_ps = edge_hldb_rise * ps
let edges = vector(8)
let edges[0] = edge_trk_fall_ps
let edges[1] = edge_trk_rise_ps
let edges[2] = edge_trkb_fall_ps
let edges[3] = edge_trkb_rise_ps
let edges[4] = edge_hld_fall_ps
let edges[5] = edge_hld_rise_ps
let edges[6] = edge_hldb_fall_ps
let edges[7] = edge_hldb_rise_ps
let edge_max_ps = vecmax(edges)
let power_uw = -1e6 * supply * idd_run
let gap_pd_ps = (t_pd_hld_rise - t_pd_trk_fall) * ps
let pd_trk_v = pd_trk
let pd_trkb_v = pd_trkb
let pd_hld_v = pd_hld
let pd_hldb_v = pd_hldb
let pd_current_na = -1e9 * idd_pd
let wake_trk_v = wake_trk
let wake_hld_v = wake_hld

* excursion beyond the rails, whole record
let overshoot_gate = 0
let overshoot_stack = 0
let overshoot_port = 0
foreach node xclkgen.pd_n xclkgen.x
  let peak = 10
  let dip = -10
  meas tran peak max v($node) from=0.5n to=38n
  meas tran dip min v($node) from=0.5n to=38n
  if peak - supply > overshoot_gate
    let overshoot_gate = peak - supply
  end
  if -dip > overshoot_gate
    let overshoot_gate = -dip
  end
end
foreach node xclkgen.xs1 xclkgen.xs2 xclkgen.zm xclkgen.zn
  let peak = 10
  let dip = -10
  meas tran peak max v($node) from=0.5n to=38n
  meas tran dip min v($node) from=0.5n to=38n
  if peak - supply > overshoot_stack
    let overshoot_stack = peak - supply
  end
  if -dip > overshoot_stack
    let overshoot_stack = -dip
  end
end
foreach node clk pd trk trkb hld hldb
  let peak = 10
  let dip = -10
  meas tran peak max v($node) from=0.5n to=38n
  meas tran dip min v($node) from=0.5n to=38n
  if peak - supply > overshoot_port
    let overshoot_port = peak - supply
  end
  if -dip > overshoot_port
    let overshoot_port = -dip
  end
end
let overshoot_gate_mv = 1e3 * overshoot_gate
let overshoot_stack_mv = 1e3 * overshoot_stack
let overshoot_port_mv = 1e3 * overshoot_port
let overshoots = vector(3)
let overshoots[0] = overshoot_gate_mv
let overshoots[1] = overshoot_stack_mv
let overshoots[2] = overshoot_port_mv
let overshoot_mv = vecmax(overshoots)


echo
print sample_delay_ps g_fall_ps
print delay_ps gap_fall_ps gap_rise_ps hld_delay_ps
print skew_trk_ps skew_trk_rise_ps skew_hld_ps skew_hld_rise_ps
print edge_trk_fall_ps edge_trk_rise_ps edge_trkb_fall_ps edge_trkb_rise_ps
print edge_hld_fall_ps edge_hld_rise_ps edge_hldb_fall_ps edge_hldb_rise_ps edge_max_ps
print power_uw
print gap_pd_ps pd_trk_v pd_trkb_v pd_hld_v pd_hldb_v pd_current_na
print wake_trk_v wake_hld_v
print overshoot_gate_mv overshoot_stack_mv overshoot_port_mv overshoot_mv
.endc
.end
