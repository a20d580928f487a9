`timescale 1ns / 1ps

module reset_tb;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg slow = 1'b1;
    reg fast = 1'b0;
    reg count_start = 1'b0;
    wire rnd, rnd_valid, count_done;
    wire [10:0] count;

    reg watching = 1'b0;
    reg slow_running = 1'b0;
    integer checks = 0;
    integer failures = 0;
    integer pulses = 0;
    integer cycles = 0;
    integer start_cycle;

    // the mapped netlist has count split into single-bit ports
`ifdef GATE
    sonchaos_logic dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .fast(fast), .count_start(count_start),
        .rnd(rnd), .rnd_valid(rnd_valid), .count_done(count_done),
        .\count[0] (count[0]), .\count[1] (count[1]), .\count[2] (count[2]), .\count[3] (count[3]),
        .\count[4] (count[4]), .\count[5] (count[5]), .\count[6] (count[6]), .\count[7] (count[7]),
        .\count[8] (count[8]), .\count[9] (count[9]), .\count[10] (count[10])
    );
`else
    sonchaos_logic dut (
        .clk(clk), .rst_n(rst_n), .slow(slow), .fast(fast), .count_start(count_start),
        .rnd(rnd), .rnd_valid(rnd_valid), .count(count), .count_done(count_done)
    );
`endif

    always #10 clk = ~clk;
    always #2.3 fast = ~fast;

    // slow at 500 ns (25 clk cycles) while running, its edges 7 ns after a clk edge
    initial begin
        #7;
        forever begin
            #250;
            if (slow_running)
                slow = ~slow;
        end
    end

    always @(posedge clk) begin
        cycles = cycles + 1;
        if (rnd_valid === 1'b1)
            pulses = pulses + 1;
    end

    task fail;
        input [8*80-1:0] message;
        begin
            failures = failures + 1;
            $display("reset_tb: %0s at %t: rnd %b rnd_valid %b count %b count_done %b",
                     message, $time, rnd, rnd_valid, count, count_done);
        end
    endtask

    // unknown outputs, at every change and every falling clk edge once reset is released
    always @(rnd or rnd_valid or count or count_done)
        if (watching && ^{rnd, rnd_valid, count, count_done} === 1'bx)
            fail("unknown output");

    always @(negedge clk)
        if (watching) begin
            checks = checks + 1;
            if (^{rnd, rnd_valid, count, count_done} === 1'bx)
                fail("unknown output");
        end

    task expect_idle;
        input integer length;
        integer n;
        begin
            for (n = 0; n < length; n = n + 1) begin
                @(negedge clk);
                checks = checks + 1;
                if (rnd_valid !== 1'b0 || rnd !== 1'b0 || count !== 11'd0 || count_done !== 1'b0)
                    fail("output moved without a slow edge");
            end
        end
    endtask

    task pulse_start;
        begin
            @(negedge clk);
            count_start = 1'b1;
            @(negedge clk);
            count_start = 1'b0;
            start_cycle = cycles;
        end
    endtask

    task wait_done;
        input integer limit;
        begin
            while (count_done !== 1'b1 && cycles - start_cycle < limit)
                @(negedge clk);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // slow high through the release, and raw never sampled: a false edge shows as x
        repeat (5) @(negedge clk);
        #3 rst_n = 1'b1;
        watching = 1'b1;
        expect_idle(40);

        // one pulse a slow rise
        slow_running = 1'b1;
        pulses = 0;
        repeat (130) @(negedge clk);
        checks = checks + 1;
        if (pulses != 5)
            fail("not one rnd_valid a slow rise");

        // 16 periods of 25 cycles
        pulse_start;
        wait_done(2100);
        checks = checks + 1;
        if (count_done !== 1'b1 || count !== 11'd400)
            fail("count is not 400 after 16 periods of 500 ns");

        // count_start half way through a measurement starts it again
        pulse_start;
        repeat (200) @(negedge clk);
        checks = checks + 1;
        if (count_done !== 1'b0 || count === 11'd0)
            fail("no measurement under way 200 cycles after count_start");
        pulse_start;
        checks = checks + 1;
        if (count_done !== 1'b0 || count !== 11'd0)
            fail("count_start during a measurement did not clear count");
        wait_done(2100);
        checks = checks + 1;
        if (count_done !== 1'b1 || count !== 11'd400 || cycles - start_cycle > 430)
            fail("count is not 400 from the second count_start");

        // slow stopped low after count_start, once the count has begun
        pulse_start;
        @(posedge slow);
        @(negedge slow);
        slow_running = 1'b0;
        wait_done(2100);
        checks = checks + 1;
        if (count_done !== 1'b1 || count !== 11'd2047 || cycles - start_cycle != 2047)
            fail("no saturated count 2047 cycles after count_start");
        repeat (50) @(negedge clk);
        checks = checks + 1;
        if (count_done !== 1'b1 || count !== 11'd2047)
            fail("saturated count not held");

        // reset again with slow high, after bits were taken
        slow_running = 1'b1;
        wait (slow === 1'b1);
        slow_running = 1'b0;
        @(negedge clk);
        watching = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        watching = 1'b1;
        expect_idle(40);

        // and with slow low, then one rise
        @(negedge clk);
        watching = 1'b0;
        rst_n = 1'b0;
        slow = 1'b0;
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        watching = 1'b1;
        expect_idle(40);
        pulses = 0;
        #5 slow = 1'b1;
        repeat (10) @(negedge clk);
        checks = checks + 1;
        if (pulses != 1)
            fail("not one rnd_valid for the first slow rise after reset");

        $display("reset_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
