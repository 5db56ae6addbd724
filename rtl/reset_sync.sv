// Reset for one clock domain: asserted at once, released two edges of that clock after rst_n rises.
`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_out_n
);
    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage <= 1'b0;
            rst_out_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            rst_out_n <= stage;
        end
    end
endmodule
