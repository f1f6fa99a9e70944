Haylock power-down and wake-up through the power-down controller

.include dut.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Power-up in reset with pd high. pd falls at 2.2 ns while rst_n is still low, so the
* first wake starts from the reset release at 5.3 ns. pd then rises in mid-track at 193 ns
* and falls in mid-hold at 210 ns.
vrst rstsrc 0 pwl(0 0 5.3n 0 5.33n {vdd})
rrst rstsrc rst_n 50
vpd pdsrc 0 pwl(0 {vdd} 2.2n {vdd} 2.23n 0 193.0n 0 193.03n {vdd} 210.0n {vdd} 210.03n 0)
rpd pdsrc pd 50

vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 0.97n 2n)

* Full-scale input. The p side peaks at 199 ns, as the controller parks the clock.
vsrcp srcp 0 sin(0.2 0.125 242.1875meg 0 0 19.6875)
vsrcn srcn 0 sin(0.2 -0.125 242.1875meg 0 0 19.6875)

* Controller in Icarus, compiled from the RTL by make (build/pdctl). Its outputs move 0.6 ns
* after their clock edge and ramp in 100 ps, the latest that the flow's constraint on clk_en
* allows.
.model pdctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/pdctl/pdctl.vvp"] delay=0.6n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
alogic_in [clk rst_n pd] [clk_d rst_n_d pd_d] to_logic
acontrol [clk_d rst_n_d pd_d] [clk_en_d bias_en_d ready_d] pdctl
alogic_out [clk_en_d bias_en_d ready_d] [clk_en bias_en ready_q] from_logic

* Output cells and their wires to the channel
xpdclk pd_clk clk_en vdd 0 sg13g2_inv_4
xpdbias pd_bias bias_en vdd 0 sg13g2_inv_4
xready ready ready_q vdd 0 sg13g2_buf_1
cwpdclk pd_clk 0 20f
cwpdbias pd_bias 0 20f
cready ready 0 10f

.control
* XSPICE devices would cut trtol to 1 for the whole run; keep the other benches' value
set xtrtol=7
save all
tran 5p 269n 0 10p uic
set filetype=binary
write stress.raw

let vdd_value = v(vdd)[0]
let half = vdd_value / 2

* Reset release or pd falling to ready
meas tran reset_rise when v(rst_n)=half rise=1
meas tran pd_fall2 when v(pd)=half fall=2
meas tran ready_rise1 when v(ready)=half rise=1
meas tran ready_rise2 when v(ready)=half rise=2
let ready_ns = max(ready_rise1 - reset_rise, ready_rise2 - pd_fall2) / 1n

* Controller outputs in reset
meas tran reset_bias max v(bias_en) from=0 to=$&reset_rise
meas tran reset_clock max v(clk_en) from=0 to=$&reset_rise
meas tran reset_ready max v(ready_q) from=0 to=$&reset_rise
let reset_outputs_v = max(max(reset_bias, reset_clock), reset_ready)

* Bias lead over the clock
meas tran bias_rise1 when v(bias_en)=half rise=1
meas tran bias_rise2 when v(bias_en)=half rise=2
meas tran clock_rise1 when v(clk_en)=half rise=1
meas tran clock_rise2 when v(clk_en)=half rise=2
let bias_lead_ns = min(clock_rise1 - bias_rise1, clock_rise2 - bias_rise2) / 1n

* First held sample after each ready against the same input phase 64 samples away,
* where the channel has long been running (the tone repeats every 64 samples)
let held = v(outp) - v(outn)
let before1 = ready_rise1 - 1n
let before2 = ready_rise2 - 1n
meas tran edge1 when v(clk)=half fall=1 td=$&before1
meas tran edge2 when v(clk)=half fall=1 td=$&before2
let read1 = edge1 + 0.95n
let again1 = read1 + 128n
let read2 = edge2 + 0.95n
let again2 = read2 - 128n
meas tran first1 find held at=$&read1
meas tran settled1 find held at=$&again1
meas tran first2 find held at=$&read2
meas tran settled2 find held at=$&again2
let first_sample_error_mv = 1e3 * max(abs(first1 - settled1), abs(first2 - settled2))

* Park: from reset to the first wake, and from the first rising clock edge after
* clk_en falls to the second wake
meas tran clock_fall when v(clk_en)=half fall=1
meas tran park_start when v(clk)=half rise=1 td=$&clock_fall
meas tran hld_reset min v(xdut.hld) from=3n to=$&clock_rise1
meas tran trk_reset max v(xdut.trk) from=3n to=$&clock_rise1
meas tran hld_park min v(xdut.hld) from=$&park_start to=$&clock_rise2
meas tran trk_park max v(xdut.trk) from=$&park_start to=$&clock_rise2
let park_margin_mv = 1e3 * min(min(hld_reset, hld_park) - 0.9 * vdd_value, 0.1 * vdd_value - max(trk_reset, trk_park))

* First track phase after each wake against a running one
meas tran track_rise1 when v(xdut.trk)=half rise=1 td=$&clock_rise1
meas tran track_fall1 when v(xdut.trk)=half fall=1 td=$&track_rise1
meas tran track_rise2 when v(xdut.trk)=half rise=1 td=$&clock_rise2
meas tran track_fall2 when v(xdut.trk)=half fall=1 td=$&track_rise2
meas tran track_rise_run when v(xdut.trk)=half rise=1 td=120n
meas tran track_fall_run when v(xdut.trk)=half fall=1 td=$&track_rise_run
let first_track_ps = 1e12 * min(track_fall1 - track_rise1, track_fall2 - track_rise2)
let running_track_ps = 1e12 * (track_fall_run - track_rise_run)
let first_track_ratio = first_track_ps / running_track_ps

print ready_ns bias_lead_ns first_sample_error_mv park_margin_mv first_track_ps running_track_ps
print first_track_ratio reset_outputs_v
.endc
.end
