Haylock model bench: the channel at one input frequency, 64 held samples

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/haylock.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
* both power-down lines low: the controller awake
vpd pd 0 0

* 500 MS/s clock, 30 ps edges, through 50 ohm; the falling edge at 1.515 ns + k 2 ns samples
vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
rclk clksrc clk 50

* 0.5 Vpp differential at 0.2 V common mode, 50 ohm a side
vsrcp srcp 0 sin(0.2 0.125 @FIN@)
vsrcn srcn 0 sin(0.2 -0.125 @FIN@)
rsrcp srcp vinp 50
rsrcn srcn vinn 50

xdut vinp vinn clk pd pd iref outp outn vdd 0 haylock

* sub-ADC input and its wire
cloadp outp 0 170f
cloadn outn 0 170f

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(srcp) v(srcn) v(xdut.xcore.sp) v(xdut.xcore.sn)
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(clk) v(outp) v(outn) v(srcp) v(srcn) v(xdut.xcore.sp) v(xdut.xcore.sn)
.endc
.end
