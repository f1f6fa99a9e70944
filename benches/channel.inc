* Channel testbench body: the world around one Haylock channel

.include ../spice/haylock.spice
.include ../build/netlist/th_core.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice

* supply and reference
vvdd vdd 0 {vdd}
iref vdd iref 100u
vpd pd 0 0

* 500 MS/s clock, 30 ps edges, through 50 ohm; the falling edge at 1.515 ns + k 2 ns samples
vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)
rclk clksrc clk 50

* 0.5 Vpp differential at 0.2 V common mode, 50 ohm a side
vsrcp srcp 0 sin(0.2 0.125 {fin})
vsrcn srcn 0 sin(0.2 -0.125 {fin})
rsrcp srcp vinp 50
rsrcn srcn vinn 50

xdut vinp vinn clk pd iref outp outn vdd 0 haylock

* sub-ADC input and its wire
cloadp outp 0 170f
cloadn outn 0 170f
