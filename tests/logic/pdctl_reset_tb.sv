// Reset of the power-down controller: unknown outputs, and pd held high through the release

`timescale 1ns / 1ps

// One reset sequence on its own controller. rst_n starts high so that its fall is an edge,
// as it is on silicon, and every output sample from that fall on is checked.
module reset_case #(
    parameter real FALL = 0.4,         // rst_n falls, ns
    parameter real RELEASE = 9.5,      // rst_n rises, ns
    parameter bit  PD_HELD = 1'b1,     // pd high through the release and 2 x WAKE_CYCLES after it
    parameter real PULSE = 0.0         // a second reset this long, in the middle of the run, ns
) (
    input logic clk,
    input logic stop
);

    logic rst_n = 1'b1;
    logic pd = PD_HELD;
    logic armed = 1'b0;
    int   unknowns = 0;
    int   held_high = 0;
    int   wait_ns;

    pdctl_check #(.WAKE(0)) check (.clk, .rst_n, .pd, .armed);

    initial begin
        #0.1 wait_ns = 2 * check.wake_cycles;
        #(FALL - 0.1) rst_n = 1'b0;
        armed = 1'b1;
        #(RELEASE - FALL) rst_n = 1'b1;
        if (PD_HELD) begin
            #(2 * wait_ns + 0.3) pd = 1'b0;
        end
        if (PULSE > 0.0) begin
            #(wait_ns + 20.3) rst_n = 1'b0;
            #(PULSE) rst_n = 1'b1;
        end
    end

    // Every output, every 0.1 ns, from just after the fall
    initial begin
        #(FALL + 0.05);
        while (!stop) begin
            if ($isunknown(check.clk_en)) unknowns++;
            if ($isunknown(check.bias_en)) unknowns++;
            if ($isunknown(check.ready)) unknowns++;
            if (rst_n && pd && $realtime > RELEASE && (check.clk_en || check.bias_en || check.ready))
                held_high++;
            #0.1;
        end
    end

endmodule

module pdctl_reset_tb;

    logic clk = 1'b0;
    logic stop = 1'b0;

    always #1 clk = ~clk;

    // Clock high from 9 to 10 ns and low from 10 to 11 ns
    reset_case #(.FALL(0.4), .RELEASE(9.5),  .PD_HELD(1)) held_release_high (.clk, .stop);
    reset_case #(.FALL(0.4), .RELEASE(10.5), .PD_HELD(1)) held_release_low  (.clk, .stop);
    reset_case #(.FALL(1.4), .RELEASE(9.5),  .PD_HELD(0)) low_release_high  (.clk, .stop);
    reset_case #(.FALL(1.4), .RELEASE(10.5), .PD_HELD(0)) low_release_low   (.clk, .stop);
    reset_case #(.FALL(0.4), .RELEASE(2.5),  .PD_HELD(0), .PULSE(0.3)) short_pulse_in_run (.clk, .stop);
    reset_case #(.FALL(0.4), .RELEASE(2.5),  .PD_HELD(0), .PULSE(5.2)) long_pulse_in_run  (.clk, .stop);

    initial begin
        #1;
        #(8 * held_release_high.check.wake_cycles * 2 + 100);
        stop = 1'b1;
        #1;
        $display("coverage ready_after_held_release = %0d",
                 int'(held_release_high.check.ready) + int'(held_release_low.check.ready));
        $display("mismatches = %0d",
                 held_release_high.check.mismatches + held_release_low.check.mismatches
                 + low_release_high.check.mismatches + low_release_low.check.mismatches
                 + short_pulse_in_run.check.mismatches + long_pulse_in_run.check.mismatches
                 + held_release_high.held_high + held_release_low.held_high);
        $display("unknowns = %0d",
                 held_release_high.unknowns + held_release_low.unknowns
                 + low_release_high.unknowns + low_release_low.unknowns
                 + short_pulse_in_run.unknowns + long_pulse_in_run.unknowns);
        $finish(0);
    end

endmodule
