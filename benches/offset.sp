Haylock differential offset, zero input, four held samples

.include ../spice/haylock.spice
.include ../build/netlist/th_core.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0

vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
rclk clksrc clk 50

vsrcp srcp 0 0.2
vsrcn srcn 0 0.2
rsrcp srcp vinp 50
rsrcn srcn vinn 50

xdut vinp vinn clk pd iref outp outn vdd 0 haylock
cloadp outp 0 170f
cloadn outn 0 170f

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
