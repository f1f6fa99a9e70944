Haylock hold-mode feedthrough at 242.1875 MHz

.include dut.inc

* The power-down controller awake: ready high, pd low, so both power-down lines low
vpdclk pd_clk 0 0
vpdbias pd_bias 0 0

* Tracks for 1 ns, then parked in hold
vclk clksrc 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)

* full scale, 0.5 Vpp differential
vsrcp srcp 0 sin(0.2 0.125 242.1875meg)
vsrcn srcn 0 sin(0.2 -0.125 242.1875meg)

.control
save v(outp) v(outn) v(srcp) v(srcn)
tran 5p 40n 0 5p
set wr_singlescale
set wr_vecnames
wrdata response.dat v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
