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

    // period counter ports, reserved
    assign count      = '0;
    assign count_done = 1'b0;

endmodule
