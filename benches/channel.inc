* Channel testbench body: the world around one Haylock channel

.include dut.inc

* The power-down controller awake: ready high, pd low, so both power-down lines low
vpdclk pd_clk 0 0
vpdbias pd_bias 0 0

* 500 MS/s clock, 30 ps edges, through 50 ohm; the falling edge at 1.515 ns + k 2 ns samples
vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)

* 0.5 Vpp differential at 0.2 V common mode, 50 ohm a side
vsrcp srcp 0 sin(0.2 0.125 {fin})
vsrcn srcn 0 sin(0.2 -0.125 {fin})
