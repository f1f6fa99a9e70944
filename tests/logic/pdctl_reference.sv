// Cycle-level reference model of the power-down controller

`timescale 1ns / 1ps
//
// Written from the controller's planned behaviour, not from its RTL. Its wait is typed in
// here, so a wrong default in the RTL shows as mismatches; the bench's sweep of other waits
// passes the same value to the model and the controller. Blocking assignments are fine here
// because the testbench never moves pd or rst_n within 0.1 ns of a clock edge.

module pdctl_reference #(
    // twice the channel's slowest bias wake-up (24.62 ns at ss_hot) in whole 2 ns cycles
    parameter int WAKE_CYCLES = 25
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic clk_en,
    output logic bias_en,
    output logic ready
);

    typedef enum int {OFF, WAKE, RUN, PARK} mode_t;

    mode_t mode;
    logic  pd_first, pd_second;
    int    waited;

    // Rising edge: synchroniser, mode and bias
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd_first  = 1'b1;
            pd_second = 1'b1;
            mode      = OFF;
            waited    = 0;
            clk_en    = 1'b0;
            bias_en   = 1'b0;
            ready     = 1'b0;
        end else begin
            case (mode)
                OFF:
                    if (!pd_second) begin
                        mode   = WAKE;
                        waited = 0;
                    end
                WAKE:
                    if (pd_second)
                        mode = OFF;
                    else begin
                        waited = waited + 1;
                        if (waited >= WAKE_CYCLES) mode = RUN;
                    end
                RUN:
                    if (pd_second) mode = PARK;
                PARK:
                    mode = OFF;
            endcase
            pd_second = pd_first;
            pd_first  = pd;

            bias_en = (mode != OFF);
        end

    // Falling edge: the clock is released or parked, and ready follows one whole cycle of it
    // and drops with it
    always @(negedge clk)
        if (rst_n) begin
            ready  = (mode == RUN) && clk_en;
            clk_en = (mode == RUN);
        end

endmodule
