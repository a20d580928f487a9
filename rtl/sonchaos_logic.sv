module sonchaos_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        slow,
    input  logic        fast,
    input  logic        count_start,
    output logic        rnd,
    output logic        rnd_valid,
    output logic [10:0] count,
    output logic        count_done
);

    logic raw;
    logic rst_meta, rst_sync_n;
    logic slow_meta, slow_sync, slow_prev;
    logic slow_rise;
    logic counting, measuring;
    logic [3:0] periods;
    logic [10:0] elapsed;

    // sampler: the fast ring is caught on the jittered slow edge
    always_ff @(posedge slow)
        raw <= fast;

    // reset, asserted asynchronously and released on clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end

    // slow synchroniser and edge detect
    // these reset to 1, so a slow that is high at reset release is not taken as an edge
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            slow_meta <= 1'b1;
            slow_sync <= 1'b1;
            slow_prev <= 1'b1;
        end else begin
            slow_meta <= slow;
            slow_sync <= slow_meta;
            slow_prev <= slow_sync;
        end

    assign slow_rise = slow_sync & ~slow_prev;

    // bit capture
    // raw settled one slow edge and two clk cycles ago, and holds for a whole slow period
    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            rnd       <= 1'b0;
            rnd_valid <= 1'b0;
        end else begin
            rnd_valid <= slow_rise;
            if (slow_rise)
                rnd <= raw;
        end

    // period counter clock
    // the counter is clocked only while count_start or counting is high, so its devices rest between
    // measurements and the whole-macro transient can bypass them. The counter holds its registers
    // through this gate alone.
    logic counter_enable, counter_clk;

    assign counter_enable = count_start | counting;

    sky130_fd_sc_hd__dlclkp_1 counter_gate (
        .CLK (clk),
        .GATE(counter_enable),
        .GCLK(counter_clk)
    );

    // period counter
    // count runs from the first synchronised rising edge after count_start to the 16th one after it,
    // and elapsed stops a measurement 2047 cycles after count_start when slow has stopped
    always_ff @(posedge counter_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            counting   <= 1'b0;
            measuring  <= 1'b0;
            periods    <= '0;
            elapsed    <= '0;
            count      <= '0;
            count_done <= 1'b0;
        end else if (count_start) begin
            counting   <= 1'b1;
            measuring  <= 1'b0;
            periods    <= '0;
            elapsed    <= '0;
            count      <= '0;
            count_done <= 1'b0;
        end else begin
            elapsed <= elapsed + 1'b1;
            if (measuring)
                count <= count + 1'b1;

            if (slow_rise) begin
                measuring <= 1'b1;
                if (measuring)
                    periods <= periods + 1'b1;
            end

            if (measuring && slow_rise && periods == 4'd15) begin
                counting   <= 1'b0;
                count_done <= 1'b1;
            end else if (elapsed == 11'd2046) begin
                counting   <= 1'b0;
                count      <= 11'd2047;
                count_done <= 1'b1;
            end
        end

endmodule
