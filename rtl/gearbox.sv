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
    logic word_phase;                      // the divider: its one load is the clock buffer

    // CLOCK: held one cycle on a slip, which moves the pairing by a byte
    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n)
            word_phase <= 1'b0;
        else if (!slip)
            word_phase <= ~word_phase;
    end

    // The generated clock is declared on this buffer's output: declared on the divider's own output it stops
    // the clock tree builder.
`ifdef SYNTHESIS
    sg13g2_buf_4 word_buffer (.A(word_phase), .X(clk_word));
`else
    assign clk_word = word_phase;
`endif

    reset_sync reset_word (.clk(clk_word), .rst_n(rst_byte_n), .rst_out_n(rst_word_n));

    // BYTES: the first byte is taken where clk_word rises, the pair formed where it falls, half a word
    // before clk_word takes it. Every register here is on clk_word: clk_word's edges trail clk_byte's by the
    // divider and its buffer, so a pair held on clk_byte needed hold delay on each bit.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            first <= '0;
        else
            first <= rxbyte;
    end

    always_ff @(negedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            pair <= '0;
        else
            pair <= {rxbyte, first};
    end

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            rx_data <= '0;
        else
            rx_data <= pair;
    end
endmodule
