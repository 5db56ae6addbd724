// Carries a multi-bit value from one clock domain to another with a toggle request and acknowledge.
`timescale 1ns / 1ps

module count_handshake #(
    parameter int WIDTH = 16
) (
    input  logic             clk_src,
    input  logic             rst_src_n,
    input  logic [WIDTH-1:0] value,
    input  logic             clk_dst,
    input  logic             rst_dst_n,
    output logic [WIDTH-1:0] value_dst
);
    logic [WIDTH-1:0] held;
    logic request, acknowledge_src, request_dst, request_seen;

    // SOURCE: a new value is held only when the last request has been acknowledged
    sync2 sync_acknowledge (.clk(clk_src), .rst_n(rst_src_n), .d(request_seen), .q(acknowledge_src));

    always_ff @(posedge clk_src or negedge rst_src_n) begin
        if (!rst_src_n) begin
            held <= '0;
            request <= 1'b0;
        end else if (acknowledge_src == request) begin
            held <= value;
            request <= ~request;
        end
    end

    // DESTINATION: held is stable for two destination edges before the request arrives
    sync2 sync_request (.clk(clk_dst), .rst_n(rst_dst_n), .d(request), .q(request_dst));

    always_ff @(posedge clk_dst or negedge rst_dst_n) begin
        if (!rst_dst_n) begin
            request_seen <= 1'b0;
            value_dst <= '0;
        end else if (request_dst != request_seen) begin
            request_seen <= request_dst;
            value_dst <= held;
        end
    end
endmodule
