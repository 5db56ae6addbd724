// Event counter in one clock domain read in another through a Gray-coded register and two flops.
`timescale 1ns / 1ps

module gray_crossing #(
    parameter int WIDTH = 10
) (
    input  logic             clk_src,
    input  logic             rst_src_n,
    input  logic             count_en,      // one count per clk_src edge while high
    input  logic             clk_dst,
    input  logic             rst_dst_n,
    output logic [WIDTH-1:0] count          // binary, in the clk_dst domain
);
    logic [WIDTH-1:0] binary, gray, gray_dst;

    // SOURCE SIDE: one bit of gray changes per count, so a sample taken mid-change reads a neighbour
    always_ff @(posedge clk_src or negedge rst_src_n) begin
        if (!rst_src_n) begin
            binary <= '0;
            gray <= '0;
        end else if (count_en) begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    sync2 #(.WIDTH(WIDTH)) sync_gray (
        .clk(clk_dst), .rst_n(rst_dst_n), .d(gray), .q(gray_dst)
    );

    // GRAY TO BINARY
    always_comb begin
        count[WIDTH-1] = gray_dst[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            count[bit_index] = count[bit_index+1] ^ gray_dst[bit_index];
    end
endmodule
