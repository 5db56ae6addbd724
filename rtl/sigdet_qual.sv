// Qualifies the signal detect's strobes: signal after a run of hits, quiet after a run of misses.
`timescale 1ns / 1ps

module sigdet_qual #(
    parameter int PRESENT_BYTES = 64,      // 256 ns of hits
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
    localparam int HIT_WIDTH = $clog2(PRESENT_BYTES + 1), MISS_WIDTH = $clog2(QUIET_BYTES + 1);
    localparam logic [HIT_WIDTH-1:0] HITS_FULL = HIT_WIDTH'(PRESENT_BYTES);
    localparam logic [HIT_WIDTH-1:0] HITS_BACK = HIT_WIDTH'(BACK_BYTES);
    localparam logic [MISS_WIDTH-1:0] MISSES_FULL = MISS_WIDTH'(QUIET_BYTES);
    logic [HIT_WIDTH-1:0] hits;
    logic [MISS_WIDTH-1:0] misses;

    // hit_p and hit_n come from latches strobed once a ring period, so they are taken like rxbyte
    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n) begin
            hits <= '0;
            misses <= '0;
            present <= 1'b0;
            quiet <= 1'b1;
        end else if (hit_p || hit_n) begin
            misses <= '0;
            if (hits != HITS_FULL)
                hits <= hits + 1'b1;
            if (hits >= HITS_BACK - 1'b1)
                quiet <= 1'b0;
            if (hits == HITS_FULL)
                present <= 1'b1;
        end else begin
            hits <= '0;
            if (misses != MISSES_FULL)
                misses <= misses + 1'b1;
            else begin
                quiet <= 1'b1;
                present <= 1'b0;
            end
        end
    end
endmodule
