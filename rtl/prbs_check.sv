// PRBS-7 or PRBS-31 checker on 16-bit words: seeds itself from the data, then counts bit errors.
`timescale 1ns / 1ps

module prbs_check #(
    parameter int SYNC_WORDS = 4,          // error-free words from a fresh seed before sync
    parameter int LOSS_ERRORS = 4          // errors in one word that drop sync
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,              // bit 0 first
    input  logic        mode,              // 0: PRBS-7 (x^7 + x^6 + 1), 1: PRBS-31 (x^31 + x^28 + 1)
    input  logic        clear,             // restart sync and the count
    output logic        sync,
    output logic [15:0] errors             // saturates at all ones
);
    logic [30:0] history;                  // bit 0 is the latest bit
    logic [30:0] predicted_history, received_history;
    logic [15:0] mismatch;
    logic [4:0] wrong;
    localparam int CLEAN_WIDTH = $clog2(SYNC_WORDS + 1);
    localparam logic [CLEAN_WIDTH-1:0] CLEAN_LAST = CLEAN_WIDTH'(SYNC_WORDS - 1);
    localparam logic [4:0] LOSS_COUNT = 5'(LOSS_ERRORS);
    logic [CLEAN_WIDTH-1:0] clean;
    logic mode_seen;

    // PREDICTION: each bit from the seven or 31 before it, taken from the checker's own sequence once in
    // sync (one count a bit error) and from the received bits before (so any start seeds it)
    always_comb begin
        logic [30:0] own, seen;
        logic expected;
        own = history;
        seen = history;
        for (int k = 0; k < 16; k++) begin
            expected = mode ? (own[30] ^ own[27]) : (own[6] ^ own[5]);
            mismatch[k] = expected ^ data[k];
            own = {own[29:0], sync ? expected : data[k]};
            seen = {seen[29:0], data[k]};
        end
        predicted_history = own;
        received_history = seen;
    end

    always_comb begin
        wrong = '0;
        for (int k = 0; k < 16; k++)
            wrong = wrong + mismatch[k];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            sync <= 1'b0;
            clean <= '0;
            errors <= '0;
            mode_seen <= 1'b0;
        end else begin
            mode_seen <= mode;
            if (clear || mode != mode_seen) begin
                history <= received_history;
                sync <= 1'b0;
                clean <= '0;
                errors <= '0;
            end else if (!sync) begin
                history <= received_history;
                if (wrong != 0 || received_history == '0)
                    clean <= '0;
                else if (clean == CLEAN_LAST)
                    sync <= 1'b1;
                else
                    clean <= clean + 1'b1;
            end else begin
                history <= predicted_history;
                if (wrong >= LOSS_COUNT) begin
                    sync <= 1'b0;
                    clean <= '0;
                end
                errors <= (errors > 16'hffff - 16'(wrong)) ? 16'hffff : errors + 16'(wrong);
            end
        end
    end
endmodule
