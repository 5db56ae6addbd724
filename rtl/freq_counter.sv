// Counts clk_byte and bytes with a qualified edge in 1 us windows of clk_core.
`timescale 1ns / 1ps

module freq_counter #(
    parameter int WINDOW = 125,            // clk_core cycles: 1 us at 125 MHz
    parameter int WIDTH = 10
) (
    input  logic             clk_byte,
    input  logic             rst_byte_n,
    input  logic             edge_byte,    // this byte held a qualified falling edge
    input  logic             clk_core,
    input  logic             rst_core_n,
    input  logic             restart,      // start a new window; the previous count is dropped
    output logic             done,         // one clk_core cycle at each window's end
    output logic [WIDTH-1:0] count,        // clk_byte edges in the window just ended
    output logic [WIDTH:0]   pair_sum,     // the same over this window and the one before
    output logic             pair_valid,   // both windows ran since the last restart
    output logic             pair_edges    // both windows saw them
);
    logic [WIDTH-1:0] bytes_now, bytes_start, edges_now, edges_start;
    logic [WIDTH-1:0] difference;          // wraps with the counters
    localparam int TIMER_WIDTH = $clog2(WINDOW);
    localparam logic [TIMER_WIDTH-1:0] TIMER_LAST = TIMER_WIDTH'(WINDOW - 1);
    logic [TIMER_WIDTH-1:0] timer;
    logic [1:0] windows;
    logic edges;                           // the window just ended saw qualified edges

    gray_crossing #(.WIDTH(WIDTH)) byte_count (
        .clk_src(clk_byte), .rst_src_n(rst_byte_n), .count_en(1'b1),
        .clk_dst(clk_core), .rst_dst_n(rst_core_n), .count(bytes_now)
    );

    gray_crossing #(.WIDTH(WIDTH)) edge_count (
        .clk_src(clk_byte), .rst_src_n(rst_byte_n), .count_en(edge_byte),
        .clk_dst(clk_core), .rst_dst_n(rst_core_n), .count(edges_now)
    );

    assign difference = bytes_now - bytes_start;

    always_ff @(posedge clk_core or negedge rst_core_n) begin
        if (!rst_core_n) begin
            timer <= '0;
            done <= 1'b0;
            count <= '0;
            pair_sum <= '0;
            pair_valid <= 1'b0;
            windows <= '0;
            edges <= 1'b0;
            pair_edges <= 1'b0;
            bytes_start <= '0;
            edges_start <= '0;
        end else if (restart) begin
            timer <= '0;
            done <= 1'b0;
            windows <= '0;
            pair_valid <= 1'b0;
            bytes_start <= bytes_now;
            edges_start <= edges_now;
        end else if (timer == TIMER_LAST) begin
            // WINDOW END: differences of the wrapped counters are exact below 2**WIDTH counts
            timer <= '0;
            done <= 1'b1;
            count <= difference;
            pair_sum <= {1'b0, difference} + {1'b0, count};
            edges <= (edges_now != edges_start);
            pair_edges <= (edges_now != edges_start) && edges;
            pair_valid <= (windows != 2'd0);
            windows <= (windows == 2'd2) ? 2'd2 : windows + 2'd1;
            bytes_start <= bytes_now;
            edges_start <= edges_now;
        end else begin
            timer <= timer + 1'b1;
            done <= 1'b0;
        end
    end
endmodule
