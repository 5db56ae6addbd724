// Flags a stopped clock: a divided copy that stops toggling for 32 clk_core cycles.
`timescale 1ns / 1ps

module clock_activity #(
    parameter int TIMEOUT = 32
) (
    input  logic watched,                  // refclk, or clk_byte from the ring
    input  logic clk_core,
    input  logic rst_core_n,
    input  logic rst_n,
    output logic lost
);
    logic rst_watched_n;
    logic [3:0] divider;
    logic toggle_core, toggle_seen;
    localparam int IDLE_WIDTH = $clog2(TIMEOUT + 1);
    localparam logic [IDLE_WIDTH-1:0] IDLE_FULL = IDLE_WIDTH'(TIMEOUT);
    logic [IDLE_WIDTH-1:0] idle;

    reset_sync reset_watched (.clk(watched), .rst_n(rst_n), .rst_out_n(rst_watched_n));

    // divided by 16, so the core clock samples it well above its toggle rate
    always_ff @(posedge watched or negedge rst_watched_n) begin
        if (!rst_watched_n)
            divider <= '0;
        else
            divider <= divider + 1'b1;
    end

    sync2 sync_toggle (.clk(clk_core), .rst_n(rst_core_n), .d(divider[3]), .q(toggle_core));

    always_ff @(posedge clk_core or negedge rst_core_n) begin
        if (!rst_core_n) begin
            toggle_seen <= 1'b0;
            idle <= '0;
            lost <= 1'b0;
        end else begin
            toggle_seen <= toggle_core;
            if (toggle_core != toggle_seen) begin
                idle <= '0;
                lost <= 1'b0;
            end else if (idle == IDLE_FULL) begin
                lost <= 1'b1;
            end else begin
                idle <= idle + 1'b1;
            end
        end
    end
endmodule
