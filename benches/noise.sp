Haylock output noise in track, .noise from the transient's switch state

.include dut.inc

* The power-down controller awake: ready high, pd low, so both power-down lines low
vpdclk pd_clk 0 0
vpdbias pd_bias 0 0

* One full cycle, then parked in track. Its value at time 0 is track, so the
* operating point below is in track too.
vclk clksrc 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd})

vsrcp srcp 0 dc 0.2 ac 1
vsrcn srcn 0 dc 0.2

* The boosted gates have no DC path in track. Each is tied through a noiseless 1 Mohm
* to the value that the transient reached; the tie's pole sits near 100 kHz, below the band.
* The gates carry their names in the extracted core, which has no hierarchy. A wrong
* name would make a new node here, so the switch's own Vgs is printed and judged.
vtiep tiep 0 0
vtien tien 0 0
rtiep xdut.xcore.xswp_g tiep 1e12 noisy=0
rtien xdut.xcore.xswn_g tien 1e12 noisy=0

.control
save v(xdut.xcore.xswp_g) v(xdut.xcore.xswn_g) v(vinp) v(vinn)
tran 5p 8n 0 5p
meas tran gate_p find v(xdut.xcore.xswp_g) at=8n
meas tran gate_n find v(xdut.xcore.xswn_g) at=8n
let switch_p = v(xdut.xcore.xswp_g) - v(vinp)
let switch_n = v(xdut.xcore.xswn_g) - v(vinn)
meas tran vgs_tran_p find switch_p at=8n
meas tran vgs_tran_n find switch_n at=8n
let switch_vgs_min = vgs_tran_p - (abs(vgs_tran_p - vgs_tran_n) + vgs_tran_p - vgs_tran_n) / 2
print switch_vgs_min

set transient_p = $&vgs_tran_p
set transient_n = $&vgs_tran_n
set tie_p = $&gate_p
set tie_n = $&gate_n
alter vtiep dc = $tie_p
alter vtien dc = $tie_n
alter rtiep = 1e6
alter rtien = 1e6

* Leakage through the tie moves the gate by tens of mV at 85 C, so the tie's
* voltage is corrected once by the error of a first operating point.
op
let tie_p = $tie_p - (v(xdut.xcore.xswp_g) - v(vinp) - $transient_p)
let tie_n = $tie_n - (v(xdut.xcore.xswn_g) - v(vinn) - $transient_n)
alter vtiep dc = $&tie_p
alter vtien dc = $&tie_n
op
let vgs_op_p = v(xdut.xcore.xswp_g) - v(vinp)
let vgs_op_n = v(xdut.xcore.xswn_g) - v(vinn)
let error_p = abs(vgs_op_p - $transient_p)
let error_n = abs(vgs_op_n - $transient_n)
let vgs_error_mv = 500 * (error_p + error_n + abs(error_p - error_n))
print vgs_op_p vgs_op_n vgs_error_mv

save all
* the integrated noise is the current plot after the analysis
noise v(outp,outn) vsrcp dec 20 1meg 5g
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
