Haylock track-mode bandwidth from coherent tones

.include dut.inc

* The power-down controller awake: ready high, pd low, so both power-down lines low
vpdclk pd_clk 0 0
vpdbias pd_bias 0 0

* One full cycle, then parked in track
vclk clksrc 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 2n 0 2.03n {vdd})

* Nine tones of 4 mV a side, each a whole number of cycles in the last 10 ns
bsrcp srcp 0 v = 0.2 + 4m*(sin(2*pi*0.1g*time) + sin(2*pi*0.5g*time) + sin(2*pi*1.0g*time) + sin(2*pi*1.3g*time)
+ + sin(2*pi*1.6g*time) + sin(2*pi*2.0g*time) + sin(2*pi*3.0g*time) + sin(2*pi*4.0g*time) + sin(2*pi*6.0g*time))
bsrcn srcn 0 v = 0.2 - 4m*(sin(2*pi*0.1g*time) + sin(2*pi*0.5g*time) + sin(2*pi*1.0g*time) + sin(2*pi*1.3g*time)
+ + sin(2*pi*1.6g*time) + sin(2*pi*2.0g*time) + sin(2*pi*3.0g*time) + sin(2*pi*4.0g*time) + sin(2*pi*6.0g*time))

.control
save v(outp) v(outn) v(srcp) v(srcn)
tran 2p 16n 0 2p
set wr_singlescale
set wr_vecnames
wrdata response.dat v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
