// -----------------------------------------------------------------------------
// prbs_check.sv  per-slicer error counts against the sent PRBS
// -----------------------------------------------------------------------------

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [47:0] rx_therm,
    input  logic [6:0]  lag_target,     // symbols between sent and checked
    input  logic        expect_zero,    // count ones instead of errors
    input  logic        start,
    input  logic        long_window,    // four times the window
    input  logic        period_window,  // eight times, every PRBS7 position on every slicer
    input  logic [3:0]  settle_words,
    input  logic [5:0]  window_words,
    input  logic        traffic_enable,
    input  logic        traffic_clear,
    output logic [95:0] counts,         // slicer 3p+k at [8(3p+k) +: 8]
    output logic        done,
    output logic        lag_ok,
    output logic [15:0] traffic_errors
);

    // -------------------------------------------------------------------------
    // Reference sequence
    // -------------------------------------------------------------------------

    logic [6:0]  lag;
    logic [1:0]  advance;
    logic [31:0] expected_bits;
    logic [47:0] expected;
    logic [47:0] mismatch;

    // One symbol of lag is added or removed per word by stepping 30 or 34 bits
    always_comb begin
        if (lag < lag_target)
            advance = 2'd0;
        else if (lag > lag_target)
            advance = 2'd2;
        else
            advance = 2'd1;
    end

    prbs_gen reference (
        .clk     (clk),
        .rst_n   (rst_n),
        .advance (advance),
        .bits    (expected_bits)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lag <= '0;
        else if (advance == 2'd0)
            lag <= lag + 7'd1;
        else if (advance == 2'd2)
            lag <= lag - 7'd1;

    assign lag_ok = (lag == lag_target);

    // Gray symbol to thermometer, slot n at bits 3n..3n+2
    for (genvar n = 0; n < 16; n++) begin : slot
        assign expected[3*n]   = !expect_zero && (expected_bits[2*n] || expected_bits[2*n+1]);
        assign expected[3*n+1] = !expect_zero && expected_bits[2*n];
        assign expected[3*n+2] = !expect_zero && expected_bits[2*n] && !expected_bits[2*n+1];
    end

    // Compared as the word arrives, so the counters see one change a word
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            mismatch <= '0;
        else
            mismatch <= rx_therm ^ expected;

    // -------------------------------------------------------------------------
    // Mismatches of this word
    // -------------------------------------------------------------------------

    logic [35:0] word_counts;       // 3 bits per slicer

    // Slicer k of phase p sees slots p, p+4, p+8 and p+12
    for (genvar p = 0; p < 4; p++) begin : phase_slots
        for (genvar k = 0; k < 3; k++) begin : slicer
            assign word_counts[3*(3*p+k) +: 3] = {2'b0, mismatch[3*p+k]} + {2'b0, mismatch[3*(p+4)+k]} +
                                               {2'b0, mismatch[3*(p+8)+k]} + {2'b0, mismatch[3*(p+12)+k]};
        end
    end

    // -------------------------------------------------------------------------
    // Measurement window
    // -------------------------------------------------------------------------

    localparam logic [1:0] WAIT_IDLE = 2'd0, WAIT_SETTLE = 2'd1, WAIT_COUNT = 2'd2;

    logic [1:0] mode;
    logic [8:0] timer;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode   <= WAIT_IDLE;
            timer  <= '0;
            counts <= '0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                mode  <= WAIT_SETTLE;
                timer <= {5'd0, settle_words};
            end else begin
                case (mode)
                    WAIT_SETTLE:
                        if (timer == 9'd0) begin
                            mode   <= WAIT_COUNT;
                            counts <= '0;
                            timer  <= period_window ? {window_words, 3'b000}
                                    : long_window ? {1'b0, window_words, 2'b00} : {3'b000, window_words};
                        end else
                            timer <= timer - 9'd1;
                    WAIT_COUNT:
                        if (timer == 9'd0) begin
                            mode <= WAIT_IDLE;
                            done <= 1'b1;
                        end else begin
                            timer <= timer - 9'd1;
                            for (int s = 0; s < 12; s++)
                                counts[8*s +: 8] <= (counts[8*s +: 8] > 8'd251) ? 8'd255
                                                  : counts[8*s +: 8] + {5'b0, word_counts[3*s +: 3]};
                        end
                    default: ;
                endcase
            end
        end

    // -------------------------------------------------------------------------
    // Traffic errors
    // -------------------------------------------------------------------------

    logic [5:0] word_total;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            traffic_errors <= '0;
            word_total     = '0;
        end else if (traffic_clear)
            traffic_errors <= '0;
        else if (traffic_enable) begin
            word_total = '0;
            for (int s = 0; s < 12; s++)
                word_total = word_total + {3'b0, word_counts[3*s +: 3]};
            traffic_errors <= (traffic_errors > 16'hffc0) ? 16'hffff
                            : traffic_errors + {10'b0, word_total};
        end

endmodule
