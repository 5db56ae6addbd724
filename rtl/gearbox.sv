// Pairs recovered bytes into 16-bit words on clk_word, clk_byte divided by two, bit 0 first.
`timescale 1ns / 1ps

module gearbox (
    input  logic        clk_byte,
    input  logic        rst_byte_n,
    input  logic [7:0]  rxbyte,
    input  logic        slip,              // one clk_byte cycle: pair the bytes one byte later
    output logic        clk_word,          // generated clock, clk_byte / 2
    output logic        rst_word_n,
    output logic [15:0] rx_data            // on clk_word
);
    logic [7:0] first;
    logic [15:0] pair;

    // CLOCK: held one cycle on a slip, which moves the pairing by a byte
    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n)
            clk_word <= 1'b0;
        else if (!slip)
            clk_word <= ~clk_word;
    end

    // BYTES: the pair is formed on the edge where clk_word falls, half a word before clk_word takes it
    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n) begin
            first <= '0;
            pair <= '0;
        end else if (clk_word) begin
            pair <= {rxbyte, first};
        end else begin
            first <= rxbyte;
        end
    end

    reset_sync reset_word (.clk(clk_word), .rst_n(rst_byte_n), .rst_out_n(rst_word_n));

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            rx_data <= '0;
        else
            rx_data <= pair;
    end
endmodule
