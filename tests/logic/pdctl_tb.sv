// Random pd and reset sequences on the power-down controller against its reference model

`timescale 1ns / 1ps

module pdctl_tb;

    localparam int SEED = 7211;
    localparam int TOGGLES = 4000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b1;
    logic armed = 1'b0;
    logic done = 1'b0;
    int   seed = SEED;

    int resets[4];
    int wakes, aborts, short_pulses;
    int pd_changes[2], releases[2];  // indexed by the clock's level

    always #1 clk = ~clk;

    // The RTL's default against the model's own wait, and waits on each side of a counter
    // width step passed to both
    pdctl_check #(.WAKE(0))  own_wait (.*);
    pdctl_check #(.WAKE(2))  wait_2   (.*);
    pdctl_check #(.WAKE(15)) wait_15  (.*);
    pdctl_check #(.WAKE(16)) wait_16  (.*);
    pdctl_check #(.WAKE(31)) wait_31  (.*);
    pdctl_check #(.WAKE(32)) wait_32  (.*);

    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Half cycles to the next change, spread from under a cycle to 200 cycles
    function automatic int half_cycles();
        int choice = pick(0, 99);
        if (choice < 25) return pick(0, 1);
        if (choice < 50) return pick(2, 12);
        if (choice < 85) return pick(12, 90);
        return pick(90, 400);
    endfunction

    // Every clock edge falls on a whole ns, so changes land 0.1 to 0.9 ns into a phase
    task automatic wait_to(input int whole_ns);
        real target = $floor($realtime) + whole_ns + 0.1 + 0.8 * pick(0, 1000) / 1000.0;
        if (target <= $realtime) target = target + 1.0;
        #(target - $realtime);
    endtask

    // pd toggles
    initial begin
        real start;
        #1.4 rst_n = 1'b0;
        armed = 1'b1;
        #4.1 rst_n = 1'b1;

        repeat (TOGGLES) begin
            start = $realtime;
            wait_to(half_cycles());
            if ($realtime - start < 2.0) short_pulses++;
            pd = ~pd;
            pd_changes[clk]++;
        end
        pd = 1'b0;
        #600;
        done = 1'b1;
    end

    // Resets aimed at each mode of the model in turn
    initial begin : reset_pulses
        static int target = 0;
        #20;
        while (!done) begin
            wait_to(pick(20, 120));
            for (int half = 0; half < 400 && own_wait.own.model.mode != target; half++) begin
                @(clk);
                #0.3;
            end
            if (own_wait.own.model.mode == target && !done) begin
                #(0.5 * pick(0, 100) / 100.0);
                rst_n = 1'b0;
                resets[target]++;
                wait_to(pick(0, 8));
                rst_n = 1'b1;
                releases[clk]++;
            end
            target = (target + 1) % 4;
        end
    end

    // Wakes that reached ready, and wakes cut short by pd
    always @(posedge own_wait.ready) wakes++;
    always @(own_wait.own.model.mode)
        if (own_wait.own.model.mode == own_wait.own.model.OFF && own_wait.own.model.waited > 0
            && own_wait.own.model.waited < own_wait.wake_cycles) aborts++;

    initial begin
        wait (done);
        $display("coverage resets_in_off = %0d", resets[0]);
        $display("coverage resets_in_wake = %0d", resets[1]);
        $display("coverage resets_in_run = %0d", resets[2]);
        $display("coverage resets_in_park = %0d", resets[3]);
        $display("coverage wakes = %0d", wakes);
        $display("coverage aborted_wakes = %0d", aborts);
        $display("coverage short_pd_pulses = %0d", short_pulses);
        $display("coverage pd_changes_clock_high = %0d", pd_changes[1]);
        $display("coverage pd_changes_clock_low = %0d", pd_changes[0]);
        $display("coverage releases_clock_high = %0d", releases[1]);
        $display("coverage releases_clock_low = %0d", releases[0]);
        $display("wake_cycles = %0d", own_wait.wake_cycles);
        $display("mismatches = %0d", own_wait.mismatches + wait_2.mismatches + wait_15.mismatches
                 + wait_16.mismatches + wait_31.mismatches + wait_32.mismatches);
        $display("unknowns = %0d", own_wait.unknowns + wait_2.unknowns + wait_15.unknowns
                 + wait_16.unknowns + wait_31.unknowns + wait_32.unknowns);
        $finish(0);
    end

endmodule
