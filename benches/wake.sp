Haylock bias wake-up with the clock parked in hold

.include dut.inc

* The run starts from zero with the channel awake and a full-scale differential level
* sampled. The clock parks in mid-track at 20 ns, the bias is cut at 24 ns and turned back
* on at 60 ns, as the power-down controller does it.
vpdclk pdclksrc 0 pwl(0 0 20.0n 0 20.03n {vdd})
rpdclk pdclksrc pd_clk 50
vpdbias pdbiassrc 0 pwl(0 0 24.0n 0 24.03n {vdd} 60.0n {vdd} 60.03n 0)
rpdbias pdbiassrc pd_bias 50

vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)

vsrcp srcp 0 0.325
vsrcn srcn 0 0.075

* The lines are taken as settled at 200 ns. Each figure is the time after pd_bias falls at
* which the net last leaves its final value by 1 mV. On vbp that is about 1% of the
* follower current. The held node droops at ff_hot, so the outputs there read late.
.control
save v(xdut.vbp) v(xdut.vbn) v(outp) v(outn)
tran 5p 200n 0 20p uic
let wake_start = 60.015n
meas tran vbp_final find v(xdut.vbp) at=200n
meas tran vbn_final find v(xdut.vbn) at=200n
meas tran outp_final find v(outp) at=200n
meas tran outn_final find v(outn) at=200n
meas tran vbp_off find v(xdut.vbp) at=59n
meas tran vbn_off find v(xdut.vbn) at=59n

let error_vbp = abs(v(xdut.vbp) - vbp_final)
let error_vbn = abs(v(xdut.vbn) - vbn_final)
let error_outp = abs(v(outp) - outp_final)
let error_outn = abs(v(outn) - outn_final)
meas tran settle_vbp when error_vbp=1m cross=last
meas tran settle_vbn when error_vbn=1m cross=last
meas tran settle_outp when error_outp=1m cross=last
meas tran settle_outn when error_outn=1m cross=last

* drift of the final values over the last 20 ns
meas tran vbp_before find v(xdut.vbp) at=180n
meas tran outp_before find v(outp) at=180n
meas tran outn_before find v(outn) at=180n
let drift_vbp_mv = 1e3 * abs(vbp_final - vbp_before)
let drift_out_mv = 1e3 * max(abs(outp_final - outp_before), abs(outn_final - outn_before))

let wake_vbp_ns = (settle_vbp - wake_start) / 1n
let wake_vbn_ns = (settle_vbn - wake_start) / 1n
let wake_outp_ns = (settle_outp - wake_start) / 1n
let wake_outn_ns = (settle_outn - wake_start) / 1n
print vbp_off vbn_off vbp_final vbn_final drift_vbp_mv drift_out_mv
print wake_vbp_ns wake_vbn_ns wake_outp_ns wake_outn_ns
.endc
.end
