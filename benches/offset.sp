Haylock differential offset, zero input, four held samples

.include dut.inc

* The power-down controller awake: ready high, pd low, so both power-down lines low
vpdclk pd_clk 0 0
vpdbias pd_bias 0 0

vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)

vsrcp srcp 0 0.2
vsrcn srcn 0 0.2

* held samples at the sub-ADC instant, 0.95 ns after the falling edges at 11.515 to 17.515 ns
.control
save v(outp) v(outn)
tran 5p 19n 0 5p
let held = v(outp) - v(outn)
meas tran held1 find held at=12.465n
meas tran held2 find held at=14.465n
meas tran held3 find held at=16.465n
meas tran held4 find held at=18.465n
let offset_mv = (held1 + held2 + held3 + held4) * 250
print offset_mv
.endc
.end
