// Finds qualified falling edges (110) in the recovered bytes and flags a stretch without any.
`timescale 1ns / 1ps

module edge_monitor #(
    parameter int NO_EDGE_BYTES = 16       // 128 bits
) (
    input  logic       clk_byte,
    input  logic       rst_byte_n,
    input  logic [7:0] rxbyte,             // bit 0 first
    output logic       edge_byte,          // the byte just taken held a qualified edge
    output logic       no_edge             // NO_EDGE_BYTES bytes in a row held none
);
    logic [1:0] last_bits;                 // the previous byte's bits 6 and 7
    logic [9:0] stream;
    logic found;
    localparam int QUIET_WIDTH = $clog2(NO_EDGE_BYTES + 1);
    localparam logic [QUIET_WIDTH-1:0] QUIET_FULL = QUIET_WIDTH'(NO_EDGE_BYTES);
    logic [QUIET_WIDTH-1:0] quiet;

    assign stream = {rxbyte, last_bits};

    always_comb begin
        found = 1'b0;
        for (int k = 2; k < 10; k++)
            if (stream[k-2] && stream[k-1] && !stream[k])
                found = 1'b1;
    end

    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n) begin
            last_bits <= 2'b00;
            edge_byte <= 1'b0;
            quiet <= '0;
            no_edge <= 1'b0;
        end else begin
            last_bits <= rxbyte[7:6];
            edge_byte <= found;
            if (found) begin
                quiet <= '0;
                no_edge <= 1'b0;
            end else if (quiet == QUIET_FULL) begin
                no_edge <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end
endmodule
