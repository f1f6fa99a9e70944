Haylock power-down asserted in mid-track and released in hold

.include dut.inc

* The run starts from zero (an operating point of the boosted nodes is fragile), so pd
* waits 30 ns for the bias lines. It rises in mid-track at 31 ns and falls in mid-hold
* at 52 ns.
vpd pdsrc 0 pwl(0 0 31.0n 0 31.03n {vdd} 52.0n {vdd} 52.03n 0)
rpd pdsrc pd 50

vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)

* full-scale input, the p side at its top when pd rises
vsrcp srcp 0 sin(0.2 0.125 242.1875meg 0 0 -92.8)
vsrcn srcn 0 sin(0.2 -0.125 242.1875meg 0 0 -92.8)

.control
save all
tran 5p 75n 0 5p uic
set filetype=binary
write stress.raw
.endc
.end
