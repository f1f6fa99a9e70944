// One controller beside the reference model, compared after every clock edge

`timescale 1ns / 1ps

module pdctl_check #(
    parameter int WAKE = 0  // 0 checks the RTL's default against the model's own wait
) (
    input logic clk,
    input logic rst_n,
    input logic pd,
    input logic armed
);

    logic clk_en, bias_en, ready;
    logic model_clk_en, model_bias_en, model_ready;
    int   wake_cycles;
    int   mismatches = 0;
    int   unknowns = 0;

    // The wait is never read from the controller: the model keeps its own, or the sweep
    // passes one value to both
    if (WAKE == 0) begin : own
        pdctl dut (.clk, .rst_n, .pd, .clk_en, .bias_en, .ready);
        pdctl_reference model (
            .clk, .rst_n, .pd,
            .clk_en(model_clk_en), .bias_en(model_bias_en), .ready(model_ready)
        );
        assign wake_cycles = model.WAKE_CYCLES;
    end else begin : set
        pdctl #(.WAKE_CYCLES(WAKE)) dut (.clk, .rst_n, .pd, .clk_en, .bias_en, .ready);
        pdctl_reference #(.WAKE_CYCLES(WAKE)) model (
            .clk, .rst_n, .pd,
            .clk_en(model_clk_en), .bias_en(model_bias_en), .ready(model_ready)
        );
        assign wake_cycles = model.WAKE_CYCLES;
    end

    task automatic compare(input string name, input logic actual, input logic expected);
        if ($isunknown(actual)) unknowns++;
        if (actual !== expected) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch %0s at %0.2f ns, wait %0d: controller %b, model %b",
                         name, $realtime, wake_cycles, actual, expected);
        end
    endtask

    // Outputs move only on clock edges and on reset, so 0.3 ns after each edge sees them settled
    always @(clk)
        if (armed) begin
            #0.3;
            compare("clk_en", clk_en, model_clk_en);
            compare("bias_en", bias_en, model_bias_en);
            compare("ready", ready, model_ready);
        end

endmodule
