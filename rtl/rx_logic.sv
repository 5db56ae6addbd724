// The receive lane's logic: gearbox, PRBS checker, frequency counter, sequence control and registers.
`timescale 1ns / 1ps

module rx_logic (
    // core side
    input  logic        clk_core,          // 125 MHz, free-running
    input  logic        rst_n,             // asynchronous, active low
    input  logic [1:0]  reg_addr,
    input  logic        reg_write,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        cal_fail,
    output logic        los,
    // reference and recovered side
    input  logic        refclk,            // 250 MHz reference
    input  logic        clk_byte,          // C7 through its clkbuf
    input  logic [7:0]  rxbyte,            // retimer outputs rx0..rx7, bit 0 first
    input  logic        hit_p,
    input  logic        hit_n,
    output logic        clk_word,
    output logic [15:0] rx_data,
    // analog controls
    output logic [4:0]  band,
    output logic [1:0]  boost,
    output logic        sel,
    output logic        pfd_rst,
    output logic        cp_en,
    output logic        preset
);
    logic rst_core_n, rst_byte_n, rst_word_n;
    logic edge_byte, no_edge_byte, present_byte, quiet_byte;
    logic no_edge, present, quiet, ref_lost;
    logic byte_lost, no_edge_seen, present_seen, prbs_sync_seen;
    logic window_done, window_restart, pair_valid, pair_edges;
    logic [9:0] window_count;
    logic [10:0] pair_sum;
    logic [2:0] state;
    logic ref_locked;
    logic [4:0] band_value;
    logic band_override, band_written, prbs_mode, clear_toggle, slip_toggle;
    logic prbs_mode_word, clear_word, clear_seen, slip_byte, slip_seen;
    logic prbs_sync_word, prbs_sync;
    logic [15:0] errors_word, errors;

    // RESETS
    reset_sync reset_core (.clk(clk_core), .rst_n(rst_n), .rst_out_n(rst_core_n));
    reset_sync reset_byte (.clk(clk_byte), .rst_n(rst_n), .rst_out_n(rst_byte_n));

    // RECOVERED SIDE
    edge_monitor edge_finder (
        .clk_byte, .rst_byte_n, .rxbyte, .edge_byte, .no_edge(no_edge_byte)
    );

    sigdet_qual qualify (
        .clk_byte, .rst_byte_n, .hit_p, .hit_n, .present(present_byte), .quiet(quiet_byte)
    );

    sync2 sync_slip (.clk(clk_byte), .rst_n(rst_byte_n), .d(slip_toggle), .q(slip_byte));

    always_ff @(posedge clk_byte or negedge rst_byte_n) begin
        if (!rst_byte_n)
            slip_seen <= 1'b0;
        else
            slip_seen <= slip_byte;
    end

    gearbox words (
        .clk_byte, .rst_byte_n, .rxbyte, .slip(slip_byte != slip_seen), .clk_word, .rst_word_n, .rx_data
    );

    sync2 #(.WIDTH(2)) sync_word (
        .clk(clk_word), .rst_n(rst_word_n), .d({prbs_mode, clear_toggle}), .q({prbs_mode_word, clear_word})
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            clear_seen <= 1'b0;
        else
            clear_seen <= clear_word;
    end

    prbs_check prbs (
        .clk(clk_word), .rst_n(rst_word_n), .data(rx_data), .mode(prbs_mode_word),
        .clear(clear_word != clear_seen), .sync(prbs_sync_word), .errors(errors_word)
    );

    // CROSSINGS TO THE CORE
    sync2 #(.WIDTH(4)) sync_core (
        .clk(clk_core), .rst_n(rst_core_n), .d({no_edge_byte, present_byte, quiet_byte, prbs_sync_word}),
        .q({no_edge_seen, present_seen, quiet, prbs_sync_seen})
    );

    // A stopped clk_byte freezes every flop of the recovered side, so its status is read as lost while
    // clk_core sees no byte clock. The error count keeps its last value.
    clock_activity byte_activity (
        .watched(clk_byte), .clk_core, .rst_core_n, .rst_n, .lost(byte_lost)
    );

    assign present = present_seen && !byte_lost;
    assign no_edge = no_edge_seen || byte_lost;
    assign prbs_sync = prbs_sync_seen && !byte_lost;

    count_handshake #(.WIDTH(16)) error_crossing (
        .clk_src(clk_word), .rst_src_n(rst_word_n), .value(errors_word),
        .clk_dst(clk_core), .rst_dst_n(rst_core_n), .value_dst(errors)
    );

    freq_counter counter (
        .clk_byte, .rst_byte_n, .edge_byte, .clk_core, .rst_core_n, .restart(window_restart),
        .done(window_done), .count(window_count), .pair_sum, .pair_valid, .pair_edges
    );

    clock_activity reference (
        .watched(refclk), .clk_core, .rst_core_n, .rst_n, .lost(ref_lost)
    );

    // CORE SIDE
    lane_control control (
        .clk(clk_core), .rst_n(rst_core_n),
        .window_done, .window_count, .pair_sum, .pair_valid, .pair_edges, .window_restart,
        .present, .quiet, .no_edge, .ref_lost, .band_override, .band_written, .band_value,
        .band, .sel, .pfd_rst, .cp_en, .preset,
        .state, .ref_locked, .data_locked(lock), .cal_fail
    );

    assign los = !present;

    registers register_block (
        .clk(clk_core), .rst_n(rst_core_n), .addr(reg_addr), .write(reg_write), .wdata(reg_wdata),
        .rdata(reg_rdata), .band_value, .band_override, .band_written, .boost, .prbs_mode, .clear_toggle, .slip_toggle,
        .state, .data_locked(lock), .ref_locked, .cal_fail, .los, .ref_lost, .no_edge, .prbs_sync, .byte_lost, .band,
        .errors, .pair_sum
    );
endmodule
