Follower and bias mirror block bench

.include ../build/netlist/follower.spice
.include ../build/netlist/bias.spice

* separate supplies, one per cell, for the current figures
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vddb vddb 0 {vdd}
iref vddb iref 100u
vpd pd 0 dc 0 pulse(0 0 0 100p 100p 1 2)

xbias iref pd vbp vbn vddb 0 bias

* both sides on the bias lines, driven differentially through 50 ohm
vsrcp srcp 0 dc 0.2 ac 1 sin(0.2 0.125 242.1875meg)
vsrcn srcn 0 dc 0.2 sin(0.2 -0.125 242.1875meg)
rsrcp srcp inp 50 noisy=0
rsrcn srcn inn 50 noisy=0
xfp inp outp vbp vbn vddp 0 follower
xfn inn outn vbp vbn vddn 0 follower
cloadp outp 0 170f
cloadn outn 0 170f

.control
set mp = @n.xfp.xmp.nsg13_lv_pmos
* first unit of Mi and of Mk
set mi = @n.xfp.xmi.nsg13_lv_pmos
set mn = @n.xfp.xmn.nsg13_lv_nmos
set mk = @n.xfp.xmk.nsg13_lv_nmos

* operating point
op
let follower_ua = -1e6 * i(vddp)
let bias_ua = -1e6 * i(vddb)
let bias_power_mw = 1e3 * v(vddb) * -i(vddb)
* Mi and Mk are drawn as units, so their currents are summed
let mi_sum = {$mi}[ids]
foreach unit 2 3 4 5 6
  let mi_sum = mi_sum + @n.xfp.xmi{$unit}.nsg13_lv_pmos[ids]
end
let mk_sum = {$mk}[ids]
foreach unit 2 3 4 5 6 7 8 9 10 11 12 13
  let mk_sum = mk_sum + @n.xfp.xmk{$unit}.nsg13_lv_nmos[ids]
end
let mi_ua = 1e6 * mi_sum
let mn_ua = 1e6 * {$mn}[ids]
let mk_ua = 1e6 * mk_sum
let vsg_mp = {$mp}[vgs]
let gm_mp_ms = 1e3 * {$mp}[gm]
let vgs_mn = {$mn}[vgs]
let cgs_mp_ff = 1e15 * ({$mp}[cgs] + {$mp}[cgsol])
let cgate_mp_ff = 1e15 * ({$mp}[cgg] + {$mp}[cgsol] + {$mp}[cgdol])
let viref = v(iref)
let vbn_op = v(vbn)
let vbp_op = v(vbp)
print follower_ua bias_ua bias_power_mw mi_ua mn_ua mk_ua vsg_mp gm_mp_ms vgs_mn cgs_mp_ff cgate_mp_ff viref vbn_op vbp_op
* Capacitance that each device puts on the output: intrinsic, overlap and junction terms
* of the terminal on out, Mi's summed over its units
let cout_mi = {$mi}[cdd] + {$mi}[cgdol] + {$mi}[cjd]
foreach unit 2 3 4 5 6
  let cout_mi = cout_mi + @n.xfp.xmi{$unit}.nsg13_lv_pmos[cdd] + @n.xfp.xmi{$unit}.nsg13_lv_pmos[cgdol] + @n.xfp.xmi{$unit}.nsg13_lv_pmos[cjd]
end
let cout_mi_ff = 1e15 * cout_mi
let cout_mp_ff = 1e15 * ({$mp}[css] + {$mp}[cgsol] + {$mp}[cjd])
let cout_mn_ff = 1e15 * ({$mn}[cgg] + {$mn}[cgdol] + {$mn}[cgsol])
print cout_mi_ff cout_mp_ff cout_mn_ff
let mi_final = {$mi}[ids]
let mk_final = {$mk}[ids]

* static transfer, headroom from the model's vdss
save inp outp {$mi}[vds] {$mi}[vdss] {$mk}[vds] {$mk}[vdss] {$mn}[ids]
dc vsrcp 0.055 0.35 0.0025
let headroom_mi = abs({$mi}[vds]) - abs({$mi}[vdss])
let headroom_mk = {$mk}[vds] - {$mk}[vdss]
let headroom_mi_mv = 1e3 * vecmin(headroom_mi)
let headroom_mk_mv = 1e3 * vecmin(headroom_mk)
let mn_dc_min_ua = 1e6 * vecmin({$mn}[ids])
let mn_dc_max_ua = 1e6 * vecmax({$mn}[ids])
let slope = deriv(v(outp)) / deriv(v(inp))
* a failed meas keeps its old value, so each starts from a value that fails plainly
let slope_mid = 0
meas dc slope_mid find slope at=0.2
let gain = slope_mid
print gain headroom_mi_mv headroom_mk_mv mn_dc_min_ua mn_dc_max_ua

* cubic fit over 0.075 to 0.325 V, harmonics of a 0.125 V sine
dc vsrcp 0.075 0.325 0.0025
let x = v(inp) - 0.2
let y = v(outp)
let count = length(x)
let s2 = mean(x^2) * count
let s4 = mean(x^4) * count
let s6 = mean(x^6) * count
let t0 = mean(y) * count
let t1 = mean(x*y) * count
let t2 = mean(x^2*y) * count
let t3 = mean(x^3*y) * count
let a1 = (t1*s6 - s4*t3) / (s2*s6 - s4*s4)
let a2 = (count*t2 - s2*t0) / (count*s4 - s2*s2)
let a3 = (s2*t3 - s4*t1) / (s2*s6 - s4*s4)
let amplitude = 0.125
let fundamental = a1*amplitude + 0.75*a3*amplitude^3
let gain_hd2_dbc = 20 * log10(abs(a2 * amplitude^2 / 2 / fundamental))
let gain_hd3_dbc = 20 * log10(abs(a3 * amplitude^3 / 4 / fundamental))
print a1 a2 a3 gain_hd2_dbc gain_hd3_dbc

* bandwidth and input capacitance
save srcp inp outp vsrcp#branch
ac dec 40 1meg 50g
let response = vdb(outp) - vdb(srcp)
let gain_lf_db = 0
meas ac gain_lf_db find response at=1meg
let cut = gain_lf_db - 3
let bw_hz = 0
meas ac bw_hz when response=cut fall=1
let bw_ghz = bw_hz / 1e9
let cin = -imag(i(vsrcp)) / (2 * pi * frequency)
let cin_f = 0
meas ac cin_f find cin at=242.1875meg
let cin_ff = cin_f * 1e15
print bw_ghz cin_ff

* noise of one side and differential, source resistors noiseless
save all
noise v(outp) vsrcp dec 20 1meg 5g
let noise_uvrms = 1e6 * onoise_total
print noise_uvrms
noise v(outp,outn) vsrcp dec 20 1meg 5g
let noise_diff_uvrms = 1e6 * onoise_total
print noise_diff_uvrms

* 0.25 Vpp at 242.1875 MHz, four periods settle, four recorded on a grid of 4096
save outp {$mn}[ids]
tran 4.032258p 33.032258n 16.516129n 4.032258p
let mn_min_ua = 1e6 * vecmin({$mn}[ids])
let mn_max_ua = 1e6 * vecmax({$mn}[ids])
let mn_min_fraction = vecmin({$mn}[ids]) / op1.mn_ua * 1e6
print mn_min_ua mn_max_ua mn_min_fraction
linearize outp
let phase = 2 * pi * 242.1875e6 * (time - time[0])
* the grid holds both ends of the window, so the last sample gets no weight
let weight = unitvec(length(time))
let last = length(time) - 1
let weight[$&last] = 0
let used = mean(weight) * length(weight)
let h1 = sqrt(mean(weight*outp*cos(phase))^2 + mean(weight*outp*sin(phase))^2)
let h2 = sqrt(mean(weight*outp*cos(2*phase))^2 + mean(weight*outp*sin(2*phase))^2)
let h3 = sqrt(mean(weight*outp*cos(3*phase))^2 + mean(weight*outp*sin(3*phase))^2)
let out_vpp = 4 * h1 * length(weight) / used
let hd2_dbc = 20 * log10(h2 / h1)
let hd3_dbc = 20 * log10(h3 / h1)
print out_vpp hd2_dbc hd3_dbc

* wake-up from power-down, input held at 0.2 V
let vdd_value = op1.v(vddp)
alter @vsrcp[sin] = [ 0.2 0 242.1875meg ]
alter @vsrcn[sin] = [ 0.2 0 242.1875meg ]
alter @vpd[pulse] = [ $&vdd_value 0 5n 100p 100p 1 2 ]
save i(vddp) i(vddb) v(iref) {$mi}[ids] {$mk}[ids]
tran 0.1n 305n 0 0.5n
let ipd_follower = 1
let ipd_bias = 1
let viref_pd = 0
meas tran ipd_follower find i(vddp) at=4n
meas tran ipd_bias find i(vddb) at=4n
meas tran viref_pd find v(iref) at=4n
let pd_follower_ua = 1e6 * abs(ipd_follower)
let pd_bias_ua = 1e6 * abs(ipd_bias)
let error_mi = abs({$mi}[ids] / op1.mi_final - 1)
let error_mk = abs({$mk}[ids] / op1.mk_final - 1)
let settle_mi = 1
let settle_mk = 1
meas tran settle_mi when error_mi=0.01 cross=last
meas tran settle_mk when error_mk=0.01 cross=last
let wake_vbp_ns = (settle_mi - 5n) / 1n
let wake_vbn_ns = (settle_mk - 5n) / 1n
print pd_follower_ua pd_bias_ua viref_pd wake_vbp_ns wake_vbn_ns
.endc
.end
