// Qualifies the signal detect's strobes: signal after enough hits in a window of strobes, quiet after a run of
// misses. Out of DATA the strobe stands at any phase of the data; on a crossing about half of a random pattern's
// strobes miss, so the signal is qualified on a count, not on a run of hits.
`timescale 1ns / 1ps

module sigdet_qual #(
    parameter int PRESENT_WINDOW = 64,     // strobes a window: 256 ns
    parameter int PRESENT_HITS = 16,       // hits within one window that qualify the signal: a quarter of it
    parameter int QUIET_BYTES = 8,         // 32 ns without a hit
    parameter int BACK_BYTES = 2           // hits in a row that end quiet
) (
    input  logic clk_byte,
    input  logic rst_byte_n,
    input  logic hit_p,
    input  logic hit_n,
    output logic present,                  // qualified: the handover may follow
    output logic quiet                     // the line is quiet now
);
    localparam int SEEN_WIDTH = $clog2(PRESENT_WINDOW), HIT_WIDTH = $clog2(PRESENT_HITS + 1);
    localparam int RUN_WIDTH = $clog2(BACK_BYTES + 1), MISS_WIDTH = $clog2(QUIET_BYTES + 1);
    localparam logic [SEEN_WIDTH-1:0] SEEN_LAST = SEEN_WIDTH'(PRESENT_WINDOW - 1);
    localparam logic [HIT_WIDTH-1:0] HITS_FULL = HIT_WIDTH'(PRESENT_HITS);
    localparam logic [RUN_WIDTH-1:0] RUN_FULL = RUN_WIDTH'(BACK_BYTES);
    localparam logic [MISS_WIDTH-1:0] MISSES_FULL = MISS_WIDTH'(QUIET_BYTES);
    logic [SEEN_WIDTH-1:0] seen;           // strobes so far in this window
    logic [HIT_WIDTH-1:0] hits;            // hits so far in this window, saturating
    logic [RUN_WIDTH-1:0] run;             // hits in a row, saturating
    logic [MISS_WIDTH-1:0] misses;         // misses in a row, saturating
    logic hit;                             // the last strobe's decision, registered

    // hit_p and hit_n come from latches strobed once a ring period, so they are taken like rxbyte; they arrive late
    // in the byte clock's period (flow/constraint.sdc), so they meet one flop before the counters
    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n)
            hit <= 1'b0;
        else
            hit <= hit_p || hit_n;
    end

    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n) begin
            seen <= '0;
            hits <= '0;
            run <= '0;
            misses <= '0;
            present <= 1'b0;
            quiet <= 1'b1;
        end else begin
            // a window ends every PRESENT_WINDOW strobes, and the run of misses that makes the line quiet ends
            // one too, so a new count starts with the signal
            if (seen == SEEN_LAST || (!hit && misses == MISSES_FULL)) begin
                seen <= '0;
                hits <= '0;
            end else begin
                seen <= seen + 1'b1;
                if (hit && hits != HITS_FULL)
                    hits <= hits + 1'b1;
            end
            if (hit) begin
                misses <= '0;
                if (run != RUN_FULL)
                    run <= run + 1'b1;
                if (run >= RUN_FULL - 1'b1)
                    quiet <= 1'b0;
                if (hits >= HITS_FULL - 1'b1)
                    present <= 1'b1;
            end else begin
                run <= '0;
                if (misses != MISSES_FULL)
                    misses <= misses + 1'b1;
                else begin
                    quiet <= 1'b1;
                    present <= 1'b0;
                end
            end
        end
    end
endmodule
