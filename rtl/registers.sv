// Register block on clk_core: control fields written by the core, status read back.
`timescale 1ns / 1ps

module registers #(
    parameter logic [1:0] BOOST_RESET = 2'd2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  addr,
    input  logic        write,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // control
    output logic [4:0]  band_value,
    output logic        band_override,
    output logic        band_written,      // one cycle: the override set, or its band changed while set
    output logic [1:0]  boost,
    output logic        prbs_mode,
    output logic        clear_toggle,      // flips on each write of the clear bit
    output logic        slip_toggle,       // flips on each write of the slip bit
    // status
    input  logic [2:0]  state,
    input  logic        data_locked,
    input  logic        ref_locked,
    input  logic        cal_fail,
    input  logic        los,
    input  logic        ref_lost,
    input  logic        no_edge,
    input  logic        prbs_sync,
    input  logic        byte_lost,
    input  logic [4:0]  band,
    input  logic [15:0] errors,
    input  logic [10:0] pair_sum
);
    localparam logic [1:0] CONTROL = 2'd0, STATUS = 2'd1, ERRORS = 2'd2, FREQUENCY = 2'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_value <= '0;
            band_override <= 1'b0;
            band_written <= 1'b0;
            boost <= BOOST_RESET;
            prbs_mode <= 1'b0;
            clear_toggle <= 1'b0;
            slip_toggle <= 1'b0;
        end else if (write && addr == CONTROL) begin
            // rewriting the same override, as a change of boost or PRBS mode does, leaves the lane where it is
            band_written <= wdata[5] && (!band_override || wdata[4:0] != band_value);
            band_value <= wdata[4:0];
            band_override <= wdata[5];
            boost <= wdata[7:6];
            prbs_mode <= wdata[8];
            if (wdata[9])
                clear_toggle <= ~clear_toggle;
            if (wdata[10])
                slip_toggle <= ~slip_toggle;
        end else begin
            band_written <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CONTROL:   rdata <= {7'd0, prbs_mode, boost, band_override, band_value};
                STATUS:    rdata <= {byte_lost, band, prbs_sync, no_edge, ref_lost, los, cal_fail, ref_locked,
                                     data_locked, state};
                ERRORS:    rdata <= errors;
                FREQUENCY: rdata <= {5'd0, pair_sum};
                default:   rdata <= '0;
            endcase
        end
    end
endmodule
