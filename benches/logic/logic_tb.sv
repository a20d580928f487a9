`timescale 1ps / 1ps

module logic_tb;

    // clk edges lie on multiples of 4 ps, slow edges on 2 mod 4 and fast edges on odd
    // picoseconds, so no two inputs ever move in the same time step
    localparam longint CLK_HALF = 10000;
    localparam int SLOW_PERIODS = 10000;
    localparam int PRINT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic slow = 1'b0;
    logic fast = 1'b0;
    logic count_start = 1'b0;
    logic rnd, rnd_valid, count_done;
    logic [10:0] count;

    sonchaos_logic dut (.*);

    // xorshift generators, one a process, so the stimulus does not depend on process order
    longint unsigned slow_state = 64'h9e37_79b9_7f4a_7c15;
    longint unsigned fast_state = 64'hd1b5_4a32_d192_ed03;
    longint unsigned start_state = 64'h8cb9_2ba7_2f3d_8dd7;

    function automatic longint unsigned next(ref longint unsigned state);
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return state;
    endfunction

    function automatic longint uniform(ref longint unsigned state, input longint low, input longint high);
        return low + longint'(next(state) % longint'(high - low + 1));
    endfunction

    // even number of picoseconds, a multiple of 4 when quad is set
    function automatic longint snap(input longint value, input bit quad);
        return quad ? value / 4 * 4 : value / 2 * 2;
    endfunction

    always #(CLK_HALF) clk = ~clk;

    // reference model, indexed by clk rising edge
    longint edge_index = 0;
    bit running = 0;
    bit rises_due[longint];
    bit bits_due[longint];

    bit model_rnd = 0;
    bit model_valid = 0;
    int model_count = 0;
    bit model_done = 0;
    bit armed = 0;
    longint start_edge = 0;
    longint first_edge = -1;
    int rises_after_first = 0;

    int failures = 0;
    longint checks = 0;
    int bits = 0;
    int counts = 0;
    int saturated = 0;
    int restarts = 0;

    // the counter's gated clock must pulse exactly in the cycles where count_start or counting is high
    bit gate_due = 0;
    bit gate_pulsed = 0;

    always @(posedge dut.counter_clk)
        gate_pulsed = 1;

    // a slow rise is taken by the first stage at the next clk edge, reaches the edge detect
    // one edge later and is seen by the capture and the counter at the edge after that
    always @(posedge slow)
        if (running) begin
            rises_due[edge_index + 3] = 1;
            bits_due[edge_index + 3] = fast;
        end

    always @(posedge clk) begin
        bit rise;
        edge_index++;
        rise = running && rises_due.exists(edge_index);

        gate_due = running && (count_start || (armed && !model_done));

        model_valid = rise;
        if (rise) begin
            model_rnd = bits_due[edge_index];
            rises_due.delete(edge_index);
            bits_due.delete(edge_index);
            bits++;
        end

        if (running && count_start) begin
            if (armed && !model_done && first_edge >= 0)
                restarts++;
            armed = 1;
            start_edge = edge_index;
            first_edge = -1;
            rises_after_first = 0;
            model_count = 0;
            model_done = 0;
        end else if (armed && !model_done) begin
            if (rise) begin
                if (first_edge < 0)
                    first_edge = edge_index;
                else
                    rises_after_first++;
            end
            if (rises_after_first == 16) begin
                model_count = int'(edge_index - first_edge);
                model_done = 1;
                counts++;
            end else if (edge_index - start_edge == 2047) begin
                model_count = 2047;
                model_done = 1;
                saturated++;
            end else if (first_edge >= 0) begin
                model_count = int'(edge_index - first_edge);
            end
        end
    end

    // comparison, half a cycle after the model moved
    always @(negedge clk) begin
        if (running) begin
            checks++;
            if (rnd !== model_rnd || rnd_valid !== model_valid || count !== 11'(model_count) || count_done !== model_done
                    || gate_pulsed !== gate_due) begin
                failures++;
                if (failures <= PRINT_LIMIT)
                    $display("logic_tb: mismatch at %0t ps (edge %0d): rnd %b rnd_valid %b count %0d count_done %b gate %b, model %b %b %0d %b %b",
                             $time, edge_index, rnd, rnd_valid, count, count_done, gate_pulsed,
                             model_rnd, model_valid, model_count, model_done, gate_due);
            end
        end
        gate_pulsed = 0;
    end

    // slow: 300 to 3000 ns periods, 30 to 70% high, and now and then stopped for 45 to 60 us
    task automatic slow_periods();
        #2;
        for (int period = 0; period < SLOW_PERIODS; period++) begin
            longint length = uniform(slow_state, 300000, 3000000);
            longint high = snap(length * uniform(slow_state, 30, 70) / 100, 1);
            slow = 1'b1;
            #(high);
            slow = 1'b0;
            #(snap(length - high, 1));
            if (uniform(slow_state, 1, 40) == 1)
                #(snap(uniform(slow_state, 45000000, 60000000), 1));
        end
    endtask

    // fast: its own period of 3.3 to 6.7 ns, renewed every 2000 half periods, 10% jitter an edge
    initial begin
        longint half = 2500;
        #1;
        forever begin
            half = uniform(fast_state, 1650, 3350);
            repeat (2000) begin
                #(snap(half + uniform(fast_state, -half / 10, half / 10), 0));
                fast = ~fast;
            end
        end
    end

    // count_start: 1 to 3 cycles high, 1 to 3000 cycles apart, at times only tens of cycles
    initial begin
        wait (running);
        forever begin
            repeat (uniform(start_state, 1, 4) == 1 ? uniform(start_state, 1, 60) : uniform(start_state, 1, 3000))
                @(negedge clk);
            count_start = 1'b1;
            repeat (uniform(start_state, 1, 3)) @(negedge clk);
            count_start = 1'b0;
        end
    end

    // reset with slow low, then the run
    initial begin
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (20) @(negedge clk);
        running = 1;
        slow_periods();
        repeat (100) @(negedge clk);
        $display("logic_tb: %0d cycles checked, %0d bits, %0d counts, %0d saturated, %0d restarts, %0d mismatches",
                 checks, bits, counts, saturated, restarts, failures);
        $finish;
    end

endmodule
