* The channel under test and the world around it: supply, reference current, 50 ohm
* source resistors and the sub-ADC loads. Each deck adds its clock, the two power-down
* lines and the sources.

.include ../spice/haylock.spice
.include ../build/netlist/th_core.spice
.include ../build/netlist/clkgen.spice
.include ../build/netlist/bias.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u

rclk clksrc clk 50
rsrcp srcp vinp 50
rsrcn srcn vinn 50

xdut vinp vinn clk pd_clk pd_bias iref outp outn vdd 0 haylock

* sub-ADC input and its wire
cloadp outp 0 170f
cloadn outn 0 170f
