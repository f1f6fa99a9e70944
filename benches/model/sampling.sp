Haylock model parameters: the channel at seven dc levels, tones at 309 and 191 MHz, then level pairs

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

* Seven dc levels a side, sampled on the falling edges at 25.515 ns + k 4 ns, ending at
* 0.2 V. Each later level is stepped at the start of a track phase and sampled on its
* second falling edge. The first is held from the start for 26 ns, because the bias
* lines drift from the operating point for about 20 ns and would bend the follower's fit.
* A full-scale 309 MHz tone rides on the last level from 50.52 ns, and a 191 MHz one from
* 84.52 ns, both at the start of a track phase. Neither is coherent, so that the sixteen
* samples taken of each fall on sixteen different phases, and they lie either side of
* 242.1875 MHz. From 118.52 ns the tone stops and the source steps through five levels,
* each held for two track phases, so that every ordered pair of two different levels
* follows once. The first sample after each step holds what is left of the level before.
vstairp stairp 0 pwl(0 0.075 26.52n 0.075 26.57n 0.116667 30.52n 0.116667 30.57n 0.158333
+ 34.52n 0.158333 34.57n 0.241667 38.52n 0.241667 38.57n 0.283333 42.52n 0.283333 42.57n 0.325
+ 46.52n 0.325 46.57n 0.2
+ 122.52n 0.2 122.57n 0.075 126.52n 0.075 126.57n 0.1375 130.52n 0.1375 130.57n 0.075
+ 134.52n 0.075 134.57n 0.2 138.52n 0.2 138.57n 0.1375 142.52n 0.1375 142.57n 0.2
+ 146.52n 0.2 146.57n 0.2625 150.52n 0.2625 150.57n 0.075 154.52n 0.075 154.57n 0.2625
+ 158.52n 0.2625 158.57n 0.1375 162.52n 0.1375 162.57n 0.2625 166.52n 0.2625 166.57n 0.2
+ 170.52n 0.2 170.57n 0.325 174.52n 0.325 174.57n 0.075 178.52n 0.075 178.57n 0.325
+ 182.52n 0.325 182.57n 0.1375 186.52n 0.1375 186.57n 0.325 190.52n 0.325 190.57n 0.2625
+ 194.52n 0.2625 194.57n 0.325 198.52n 0.325 198.57n 0.2)
vstairn stairn 0 pwl(0 0.325 26.52n 0.325 26.57n 0.283333 30.52n 0.283333 30.57n 0.241667
+ 34.52n 0.241667 34.57n 0.158333 38.52n 0.158333 38.57n 0.116667 42.52n 0.116667 42.57n 0.075
+ 46.52n 0.075 46.57n 0.2
+ 122.52n 0.2 122.57n 0.325 126.52n 0.325 126.57n 0.2625 130.52n 0.2625 130.57n 0.325
+ 134.52n 0.325 134.57n 0.2 138.52n 0.2 138.57n 0.2625 142.52n 0.2625 142.57n 0.2
+ 146.52n 0.2 146.57n 0.1375 150.52n 0.1375 150.57n 0.325 154.52n 0.325 154.57n 0.1375
+ 158.52n 0.1375 158.57n 0.2625 162.52n 0.2625 162.57n 0.1375 166.52n 0.1375 166.57n 0.2
+ 170.52n 0.2 170.57n 0.075 174.52n 0.075 174.57n 0.325 178.52n 0.325 178.57n 0.075
+ 182.52n 0.075 182.57n 0.2625 186.52n 0.2625 186.57n 0.075 190.52n 0.075 190.57n 0.1375
+ 194.52n 0.1375 194.57n 0.075 198.52n 0.075 198.57n 0.2)
btonep srcp stairp v = (time < 84.52n) ? 0.125*sin(2*pi*309meg*(time-50.52n))*(time > 50.52n) : 0.125*sin(2*pi*191meg*(time-84.52n))*(time < 118.52n)
btonen srcn stairn v = (time < 84.52n) ? -0.125*sin(2*pi*309meg*(time-50.52n))*(time > 50.52n) : -0.125*sin(2*pi*191meg*(time-84.52n))*(time < 118.52n)
rsrcp srcp vinp 50
rsrcn srcn vinn 50

xdut vinp vinn clk pd pd iref outp outn vdd 0 haylock

* sub-ADC input and its wire
cloadp outp 0 170f
cloadn outn 0 170f

.control
set num_threads=1
save v(clk) v(srcp) v(srcn) v(vinp) v(vinn) v(outp) v(outn) v(xdut.trk) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.xswp_g) v(xdut.xcore.xswn_g)
tran 5p 202.6n 0 5p
set wr_singlescale
set wr_vecnames
wrdata sampling.dat v(clk) v(srcp) v(srcn) v(vinp) v(vinn) v(outp) v(outn) v(xdut.trk) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.xswp_g) v(xdut.xcore.xswn_g)
.endc
.end
