// Power-down controller of the Haylock channel.
// pd is synchronised to clk. Going down, the clock generator is parked first and the bias
// is cut half a cycle later; coming up, the bias is turned on and WAKE_CYCLES cycles are counted
// for its lines to settle before the clock is released, and ready follows one whole cycle later.
// rst_n must be held low until the supply is valid, and it clears every register.

module pdctl #(
    // twice the slowest bias wake-up of the channel, 24.6 ns at ss_hot
    parameter int WAKE_CYCLES = 25
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic clk_en,
    output logic bias_en,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        WAKE = 2'd1,
        RUN  = 2'd2,
        PARK = 2'd3
    } state_t;

    state_t state;
    logic [1:0] pd_sync;
    logic [COUNT_BITS-1:0] count;

    // pd synchroniser, reset to the power-down value
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) pd_sync <= 2'b11;
        else        pd_sync <= {pd_sync[0], pd};

    // State and wake counter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            count <= '0;
            case (state)
                OFF:  if (!pd_sync[1]) state <= WAKE;
                WAKE: if (pd_sync[1]) state <= OFF;
                      else if (count == COUNT_BITS'(WAKE_CYCLES - 1)) state <= RUN;
                      else count <= count + 1'b1;
                RUN:  if (pd_sync[1]) state <= PARK;
                PARK: state <= OFF;
                default: state <= OFF;
            endcase
        end

    // clk_en and ready move on the falling edge, so the clock generator is released and parked
    // only in hold. Each comes straight from a register: clkgen's pd_n must settle before the
    // next rising edge, and the sub-ADC reads ready with the held sample 0.95 ns after the
    // falling edge. ready waits for one whole cycle of running clock.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            clk_en <= 1'b0;
            ready  <= 1'b0;
        end else begin
            clk_en <= state == RUN;
            ready  <= clk_en && state == RUN;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) bias_en <= 1'b0;
        else        bias_en <= (state == OFF || state == WAKE) ? !pd_sync[1] : (state != PARK);

endmodule
