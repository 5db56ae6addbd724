// Start-up and mode sequence of the lane: band search, reference lock, handover, data lock and fallbacks.
`timescale 1ns / 1ps

module lane_control #(
    parameter int BIAS_CYCLES = 125,       // 1 us for the bias and the input common mode
    parameter int SETTLE_CYCLES = 16,      // after a band change, before its window
    parameter int TARGET = 250,            // clk_byte counts in a 1 us window at 250 MHz
    parameter int CHECK_TOL = 4,           // counts: half the largest band step (2.7 %) and one of quantisation
    parameter int LOCK_TOL = 1,            // counts on the two-window sum of 2 * TARGET
    parameter int RUNAWAY_TOL = 5,         // counts in one window: 2 %
    parameter int REF_TIMEOUT = 1000,      // 8 us
    parameter int CLEAR_CYCLES = 4,        // pfd_rst at each change of sel
    parameter int HANDOVER_CYCLES = 62,    // 0.5 us in DATA before the windows that judge data lock
    parameter int HOLD_CYCLES = 32         // 256 ns: DATA held with the pump off before REF
) (
    input  logic       clk,                // clk_core
    input  logic       rst_n,
    // frequency counter
    input  logic       window_done,
    input  logic [9:0] window_count,
    input  logic [10:0] pair_sum,
    input  logic       pair_valid,
    input  logic       pair_edges,
    output logic       window_restart,
    // status from the other domains, synchronised
    input  logic       present,            // signal qualified
    input  logic       quiet,              // no hit now
    input  logic       no_edge,
    input  logic       ref_lost,
    // registers
    input  logic       band_override,
    input  logic       band_written,       // the override written while running: REF at its band
    input  logic [4:0] band_value,
    // analog controls
    output logic [4:0] band,
    output logic       sel,
    output logic       pfd_rst,
    output logic       cp_en,
    output logic       preset,
    // status
    output logic [2:0] state,
    output logic       ref_locked,
    output logic       data_locked,
    output logic       cal_fail
);
    localparam logic [2:0] BIAS = 3'd0, SEARCH = 3'd1, REF = 3'd2, HANDOVER = 3'd3, DATA = 3'd4, HOLD = 3'd5,
                           FAIL = 3'd6;

    logic [10:0] timer;
    logic [2:0] step;                      // search bit 4..0, then 7 for the check window
    logic settling;
    logic [4:0] kept;                      // highest band so far whose count did not pass TARGET
    logic [9:0] count_kept, count_above;   // counts of bands kept and kept + 1
    logic valid_kept, valid_above;
    logic retried;
    logic [2:0] clear_timer;
    logic gap_window, gap_previous;        // no_edge seen in this window, in the one before
    logic counted;                         // a window that started in this state has ended

    function automatic logic [9:0] distance(input logic [9:0] count);
        return (count > 10'(TARGET)) ? count - 10'(TARGET) : 10'(TARGET) - count;
    endfunction

    function automatic logic pair_locked(input logic [10:0] sum);
        return (sum >= 11'(2 * TARGET - LOCK_TOL)) && (sum <= 11'(2 * TARGET + LOCK_TOL));
    endfunction

    assign pfd_rst = (clear_timer != 0);

    // A window that ends on the edge where a restart is issued was counted in the state being left; its done
    // arrives with the restart and is dropped, so each state judges only windows that started in it.
    assign counted = window_done && !window_restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            step <= 3'd4;
            settling <= 1'b0;
            kept <= '0;
            count_kept <= '0;
            count_above <= '0;
            valid_kept <= 1'b0;
            valid_above <= 1'b0;
            retried <= 1'b0;
            clear_timer <= '0;
            gap_window <= 1'b0;
            gap_previous <= 1'b0;
            band <= 5'd16;
            sel <= 1'b0;
            cp_en <= 1'b0;
            preset <= 1'b1;
            ref_locked <= 1'b0;
            data_locked <= 1'b0;
            cal_fail <= 1'b0;
            window_restart <= 1'b0;
        end else begin
            window_restart <= 1'b0;
            if (clear_timer != 0)
                clear_timer <= clear_timer - 1'b1;

            // a stretch without qualified edges anywhere in the two windows bars data lock
            if (window_restart) begin
                gap_window <= 1'b0;
                gap_previous <= 1'b0;
            end else if (counted) begin
                gap_window <= no_edge;
                gap_previous <= gap_window || no_edge;
            end else if (no_edge) begin
                gap_window <= 1'b1;
            end

            if (band_written && state != BIAS) begin
                // BAND OVERRIDE WRITTEN: REF at the written band from any state, FAIL included
                band <= band_value;
                data_locked <= 1'b0;
                cal_fail <= 1'b0;
                retried <= 1'b0;
                enter_ref();
            end else case (state)
                // BIAS AND INPUT SETTLING
                BIAS: begin
                    if (timer == 11'(BIAS_CYCLES - 1)) begin
                        timer <= '0;
                        if (band_override) begin
                            band <= band_value;
                            enter_ref();
                        end else begin
                            state <= SEARCH;
                            step <= 3'd4;
                            settling <= 1'b1;
                            kept <= '0;
                            valid_kept <= 1'b0;
                            valid_above <= 1'b0;
                            band <= 5'd16;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // BAND SEARCH: five binary steps at VMID, then a check window
                SEARCH: begin
                    if (settling) begin
                        if (timer == 11'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            settling <= 1'b0;
                            window_restart <= 1'b1;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end else if (counted) begin
                        settling <= 1'b1;
                        if (step != 3'd7) begin
                            if (window_count <= 10'(TARGET)) begin
                                kept <= band;
                                count_kept <= window_count;
                                valid_kept <= 1'b1;
                                valid_above <= 1'b0;
                            end else if (band == kept + 1'b1) begin
                                count_above <= window_count;
                                valid_above <= 1'b1;
                            end
                            if (step == 3'd0) begin
                                step <= 3'd7;
                                band <= next_check(window_count <= 10'(TARGET) ? band : kept,
                                                   window_count <= 10'(TARGET),
                                                   window_count > 10'(TARGET) && band == kept + 1'b1);
                            end else begin
                                step <= step - 1'b1;
                                band <= ((window_count <= 10'(TARGET)) ? band : kept) | (5'd1 << (step - 1'b1));
                            end
                        end else begin
                            finish_search();
                        end
                    end
                end

                // REFERENCE LOOP
                REF: begin
                    cp_en <= !ref_lost;
                    // a free-running ring can count right: REF lock needs the reference too
                    if (ref_lost)
                        ref_locked <= 1'b0;
                    else if (counted && pair_valid)
                        ref_locked <= pair_locked(pair_sum);
                    if (ref_locked && present && clear_timer == 0) begin
                        state <= HANDOVER;
                        timer <= '0;
                        ref_locked <= 1'b0;
                        sel <= 1'b1;
                        clear_timer <= 3'(CLEAR_CYCLES);
                        retried <= 1'b0;
                    end else if (ref_locked) begin
                        timer <= '0;
                    end else if (timer == 11'(REF_TIMEOUT - 1)) begin
                        timer <= '0;
                        if (retried || band_override) begin
                            state <= FAIL;
                            cal_fail <= 1'b1;
                            cp_en <= 1'b0;
                            preset <= 1'b1;
                        end else begin
                            retried <= 1'b1;
                            state <= SEARCH;
                            step <= 3'd4;
                            settling <= 1'b1;
                            kept <= '0;
                            valid_kept <= 1'b0;
                            valid_above <= 1'b0;
                            band <= 5'd16;
                            cp_en <= 1'b0;
                            preset <= 1'b1;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // HANDOVER: the PFD cleared while sel changes, then the data loop settles
                HANDOVER: begin
                    cp_en <= 1'b1;
                    if (timer == 11'(HANDOVER_CYCLES - 1)) begin
                        timer <= '0;
                        state <= DATA;
                        window_restart <= 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // DATA LOOP: locked on a two-window sum with signal and qualified edges in both windows
                DATA: begin
                    cp_en <= !no_edge;
                    if (quiet) begin
                        state <= HOLD;
                        timer <= '0;
                        cp_en <= 1'b0;
                        data_locked <= 1'b0;
                    end else if (counted && distance(window_count) > 10'(RUNAWAY_TOL)) begin
                        data_locked <= 1'b0;
                        retried <= 1'b0;
                        enter_ref();
                    end else if (no_edge) begin
                        data_locked <= 1'b0;
                    end else if (!present) begin
                        data_locked <= 1'b0;
                    end else if (counted && pair_valid) begin
                        data_locked <= pair_locked(pair_sum) && pair_edges && !gap_window && !gap_previous;
                    end
                end

                // LOSS OF SIGNAL: DATA held with the pump off, then REF with the band kept
                HOLD: begin
                    cp_en <= 1'b0;
                    if (!quiet) begin
                        state <= DATA;
                        window_restart <= 1'b1;
                    end else if (timer == 11'(HOLD_CYCLES - 1)) begin
                        timer <= '0;
                        retried <= 1'b0;
                        enter_ref();
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // CALIBRATION FAILED: parked at the band found, vctrl at VMID, until reset
                default: begin
                    state <= FAIL;
                    cal_fail <= 1'b1;
                    cp_en <= 1'b0;
                    preset <= 1'b1;
                    sel <= 1'b0;
                end
            endcase
        end
    end

    // band for the check window: the neighbour above the band kept if its count is unknown
    function automatic logic [4:0] next_check(input logic [4:0] found, input logic found_now,
                                              input logic above_now);
        logic have_above;
        have_above = above_now || (valid_above && !found_now);
        if (found != 5'd31 && !have_above)
            return found + 1'b1;
        return found;
    endfunction

    task automatic enter_ref();
        state <= REF;
        timer <= '0;
        sel <= 1'b0;
        preset <= 1'b0;
        cp_en <= 1'b0;
        ref_locked <= 1'b0;
        clear_timer <= 3'(CLEAR_CYCLES);
        window_restart <= 1'b1;
    endtask

    task automatic finish_search();
        logic [4:0] chosen;
        logic [9:0] chosen_count;
        logic [9:0] low, high;
        logic have_low, have_high;
        // the check window's count belongs to whichever band it measured
        low = (band == kept) ? window_count : count_kept;
        have_low = (band == kept) || valid_kept;
        high = (band == kept + 1'b1) ? window_count : count_above;
        have_high = (kept != 5'd31) && ((band == kept + 1'b1) || valid_above);
        if (have_high && (!have_low || distance(high) < distance(low))) begin
            chosen = kept + 1'b1;
            chosen_count = high;
        end else begin
            chosen = kept;
            chosen_count = low;
        end
        band <= chosen;
        if (distance(chosen_count) > 10'(CHECK_TOL)) begin
            state <= FAIL;
            cal_fail <= 1'b1;
        end else begin
            enter_ref();
        end
    endtask
endmodule
