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
    logic [15:0] mismatch, predicted_mismatch, received_mismatch;
    logic [4:0] wrong;
    logic [4:0] counted;                   // a word's bit errors in sync, added to the count one word later
    localparam int CLEAN_WIDTH = $clog2(SYNC_WORDS + 1);
    localparam logic [CLEAN_WIDTH-1:0] CLEAN_LAST = CLEAN_WIDTH'(SYNC_WORDS - 1);
    localparam logic [4:0] LOSS_COUNT = 5'(LOSS_ERRORS);
    logic [CLEAN_WIDTH-1:0] clean;
    logic mode_seen;

    // PREDICTION: each bit from the seven or 31 before it, taken from the checker's own sequence once in
    // sync (one count a bit error) and from the received bits before (so any start seeds it). Both are
    // formed in full and chosen by sync afterwards, which keeps multiplexers out of the PRBS-7 feedback chain.
    always_comb begin
        logic [30:0] own, seen;
        logic expected, received;
        own = history;
        seen = history;
        for (int k = 0; k < 16; k++) begin
            expected = mode ? (own[30] ^ own[27]) : (own[6] ^ own[5]);
            received = mode ? (seen[30] ^ seen[27]) : (seen[6] ^ seen[5]);
            predicted_mismatch[k] = expected ^ data[k];
            received_mismatch[k] = received ^ data[k];
            own = {own[29:0], expected};
            seen = {seen[29:0], data[k]};
        end
        predicted_history = own;
        received_history = seen;
    end

    assign mismatch = sync ? predicted_mismatch : received_mismatch;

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
            counted <= '0;
            mode_seen <= 1'b0;
        end else begin
            mode_seen <= mode;
            counted <= '0;
            if (clear || mode != mode_seen) begin
                history <= received_history;
                sync <= 1'b0;
                clean <= '0;
                errors <= '0;
            end else begin
                // the count trails by a word: prediction, bit count and saturating sum in one clk_word
                // cycle missed 5 ns at the slow corner
                errors <= (errors > 16'hffff - 16'(counted)) ? 16'hffff : errors + 16'(counted);
                if (!sync) begin
                    history <= received_history;
                    if (wrong != 0 || received_history == '0)
                        clean <= '0;
                    else if (clean == CLEAN_LAST)
                        sync <= 1'b1;
                    else
                        clean <= clean + 1'b1;
                end else begin
                    history <= predicted_history;
                    counted <= wrong;
                    if (wrong >= LOSS_COUNT) begin
                        sync <= 1'b0;
                        clean <= '0;
                    end
                end
            end
        end
    end
endmodule
