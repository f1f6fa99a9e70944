bootswitch block bench
.include ../build/netlist/bootswitch.spice
.include ../build/netlist/clkgen.spice

* The clock generator makes the phases, from the 30 ps bench clock through 50 ohm, with the
* other side's switch and load on them and the channel's wire on each phase. The falling
* clock edges are at 1.515 ns + k 2 ns, and the switch opens 150 to 250 ps later.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
rclk clk_src clk 50
vpd pd 0 0
xclkgen clk pd trk trkb hld hldb vdd 0 clkgen
cwtrk trk 0 85f
cwtrkb trkb 0 70f
cwhld hld 0 60f
cwhldb hldb 0 25f

* input through 50 ohm, tone peak where the switch opens, 1.72 ns, and the other side opposite
vsig sig 0 sin(0.2 0.125 250meg 0 0 -64.8)
vsigo sigo 0 sin(0.2 -0.125 250meg 0 0 -64.8)
rsigo sigo vino 50
rsig sig vin 50

* sampling node load: Cs, the buffer's input and the half-size charge dummy
.subckt sampling_load vs dummy_gate
xcs vs 0 cap_cmim w=17.3u l=17.3u m=1
xcbuf vs 0 cap_cmim w=9.3u l=9.3u m=1
xdummy vs dummy_gate vs 0 sg13_lv_nmos w=20u l=0.15u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends

* switch under test with the sampling node load
x vin vs trk trkb hld hldb vdd 0 bootswitch
xload vs hld sampling_load
xo vino vso trk trkb hld hldb vdd 0 bootswitch
xloado vso hld sampling_load

* Ron test current, late in the second track phase, dc runs only
iron 0 vs pulse(0 0 3.27n 20p 20p 0.2n 100n)

* copy parked in hold for the standing state
vddp vddp 0 {vdd}
vhigh high 0 {vdd}
vsigp sigp 0 0.2
rsigp sigp vinp 50
xpark vinp vsp 0 high high 0 vddp 0 bootswitch
xloadp vsp high sampling_load

* droop copies, held node started at 15, 60 and 150 mV, input at 0.2 V
vddh vddh 0 {vdd}
xd1 vinp vsd1 0 high high 0 vddh 0 bootswitch
xloadd1 vsd1 high sampling_load
xd2 vinp vsd2 0 high high 0 vddh 0 bootswitch
xloadd2 vsd2 high sampling_load
xd3 vinp vsd3 0 high high 0 vddh 0 bootswitch
xloadd3 vsd3 high sampling_load
.ic v(vs)=0.2 v(vsd1)=0.015 v(vsd2)=0.06 v(vsd3)=0.15

.control
define mx(a,b) (a+b+abs(a-b))/2
define st3(d,g,s) mx(mx(vecmax(abs(g-s)),vecmax(abs(g-d))),vecmax(abs(d-s)))

* standing state parked in hold
op
set vdd_value = "$&v(vdd)"
let i_hold = -i(vddp)*1e6
echo "i_hold_ua = $&i_hold"
let g_park = v(xpark.g)*1e3
echo "g_park_mv = $&g_park"

* every run: tone at full scale, 10% over range, then three dc inputs
set worst = 0
set worst_device = none
set ghold = -1
set vgsmin = 10
set vgsmax = -10
foreach run 1 2 3 4 5
  if $run = 1
    alter @vsig[sin] = [ 0.2 0.125 250meg 0 0 -64.8 ]
    alter @iron[pulse] = [ 0 0 3.27n 20p 20p 0.2n 100n ]
    tran 1p 8n 0 1p
  end
  if $run = 2
    alter @vsig[sin] = [ 0.2 0.1375 250meg 0 0 -64.8 ]
    tran 1p 8n 0 1p
  end
  if $run = 3
    set label = "075"
    alter @vsig[sin] = [ 0.075 0 250meg 0 0 0 ]
    alter @iron[pulse] = [ 0 200u 3.27n 20p 20p 0.2n 100n ]
    tran 1p 6.6n 0 1p
  end
  if $run = 4
    set label = "200"
    alter @vsig[sin] = [ 0.2 0 250meg 0 0 0 ]
    tran 1p 6.6n 0 1p
  end
  if $run = 5
    set label = "325"
    alter @vsig[sin] = [ 0.325 0 250meg 0 0 0 ]
    tran 1p 6.6n 0 1p
  end

  * device stress, gate-source, gate-drain and drain-source of every device
  let zero = v(vdd)*0
  let s_sw = st3(v(vs), v(x.g), v(vin))
  let s_pass = st3(v(x.g), v(x.pg), v(x.top))
  let s_passoff = st3(v(x.pg), v(x.g), v(x.top))
  let s_kickcas = st3(v(x.pg), v(vdd), v(x.k))
  let s_kick = st3(v(x.k), v(trk), v(x.bot))
  let s_botin = st3(v(vin), v(x.g), v(x.bot))
  let s_sense = st3(v(x.x), v(x.g), v(x.bot))
  let s_senseup = st3(v(x.x), v(trk), v(vdd))
  let s_senseupn = st3(v(vdd), v(trkb), v(x.x))
  let s_senseclr = st3(v(x.x), v(trk), v(x.bot))
  let s_botgap = st3(v(x.bot), v(x.smp), v(x.b2))
  let s_botdummy = st3(v(x.bot), v(trk), v(x.bot))
  let s_botdown = st3(v(x.b2), v(x.x), zero)
  let s_gatecas = st3(v(x.g), v(vdd), v(x.g2))
  let s_gatedown = st3(v(x.g2), v(x.smp), zero)
  let s_edgeup = st3(v(x.smp), v(trk), v(vdd))
  let s_edgedown = st3(v(x.smp), v(trk), zero)
  let s_pre = st3(v(vdd), v(trk), v(x.m))
  let s_precas = st3(v(x.g), v(vdd), v(x.m))
  let s_charger = st3(v(x.top), v(x.cg), v(vdd))
  let s_chargeroff = st3(v(x.cg), v(x.pg), v(x.top))
  let s_chargercas = st3(v(x.cg), v(vdd), v(x.c2))
  let s_chargeron = st3(v(x.c2), v(hld), zero)
  let s_caps = mx(mx(vecmax(abs(v(x.top)-v(x.bot))), vecmax(abs(v(trkb)-v(x.pg)))), mx(vecmax(abs(v(x.bot))), vecmax(abs(v(trk)-v(x.g2)))))
  let w = $worst
  foreach dev sw pass passoff kickcas kick botin sense senseup senseupn senseclr botgap botdummy botdown gatecas gatedown edgeup edgedown pre precas charger chargeroff chargercas chargeron caps
    if s_$dev > w
      let w = s_$dev
      set worst_device = $dev
    end
  end
  set worst = "$&w"

  if $run = 1
    meas tran d1a find v(vsd1) at=1n
    meas tran d1b find v(vsd1) at=8n
    meas tran d2a find v(vsd2) at=1n
    meas tran d2b find v(vsd2) at=8n
    meas tran d3a find v(vsd3) at=1n
    meas tran d3b find v(vsd3) at=8n
    let droop15 = (d1b-d1a)/7*1e6
    let droop60 = (d2b-d2a)/7*1e6
    let droop150 = (d3b-d3a)/7*1e6
    echo "droop_uv_per_ns_15mv = $&droop15"
    echo "droop_uv_per_ns_60mv = $&droop60"
    echo "droop_uv_per_ns_150mv = $&droop150"
  end

  if $run > 2
    * largest gate voltage over the three hold phases, from the top of the hld edge
    meas tran gh1 max v(x.g) from=2.05n to=2.45n
    meas tran gh2 max v(x.g) from=4.05n to=4.45n
    meas tran gh3 max v(x.g) from=6.05n to=6.45n
    let gh = mx(mx(gh1, gh2), mx(gh3, $ghold))
    set ghold = "$&gh"

    * switch drive late in the third track phase
    let drive = v(x.g)-v(vin)
    meas tran vgs find drive at=5.45n
    let lo = -mx(-vgs, -$vgsmin)
    let hi = mx(vgs, $vgsmax)
    set vgsmin = "$&lo"
    set vgsmax = "$&hi"

    * Ron from the 200 uA step on the sampling node
    let drop = v(vs)-v(vin)
    meas tran dv0 find drop at=3.26n
    meas tran dv1 find drop at=3.48n
    let ron = (dv1-dv0)/200u
    echo "ron_ohm_$label = $&ron"

    * sampling delay and pedestal on the third sampling edge
    meas tran vin_edge find v(vin) at=5.5n
    let level = vin_edge + 0.5
    let half = $vdd_value/2
    meas tran t_trk when v(trk)=$&half fall=1 td=5.4n
    meas tran t_g when v(x.g)=$&level fall=1 td=5.4n
    let t_sample = (t_g - t_trk)*1e12
    echo "t_sample_ps_$label = $&t_sample"
    if $run = 4
      meas tran vs_before find v(vs) at=5.5n
      meas tran vs_after find v(vs) at=6.3n
      let pedestal = (vs_after - vs_before)*1e3
      echo "pedestal_mv = $&pedestal"
    end
  end
end

let g_hold_max = $ghold*1e3
echo "g_hold_max_mv = $&g_hold_max"
echo "vgs_min = $vgsmin"
echo "vgs_max = $vgsmax"
let vgs_ratio = $vgsmin/$vdd_value
echo "vgs_min_over_vdd = $&vgs_ratio"
let stress_margin = ($vdd_value + 0.05 - $worst)*1e3
echo "stress_margin_mv = $&stress_margin"
echo "stress_worst_device = $worst_device"
.endc
.end
