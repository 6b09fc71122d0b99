// -----------------------------------------------------------------------------
// vref_search.sv  slicer reference centring on PRBS
// -----------------------------------------------------------------------------

module vref_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        track,          // one step inside each edge instead of a sweep
    input  logic        repeat_round,   // a later round of the same window, one-sided steps only
    input  logic [5:0]  span,
    input  logic [95:0] vref_codes,
    output logic        meas_start,
    input  logic        meas_done,
    input  logic [95:0] counts,
    output logic [11:0] vref_we,
    output logic [95:0] vref_wd,
    output logic        centred,        // both inner codes of every slicer passed
    output logic        moved,          // a reference stepped toward its passing side
    output logic        frozen,         // a reference reached its clamp
    output logic        done,
    output logic        fail
);

    // Refresh moves a reference at most this far from its trained code
    localparam logic signed [4:0] CLAMP  = 5'sd8;
    localparam logic [4:0]        STREAK = 5'd16;

    logic        busy;
    logic        finishing;
    logic        waiting;
    logic signed [7:0] offset;
    logic [95:0] base;
    logic [11:0] in_run;
    logic [11:0] found;
    logic [95:0] run_low;       // signed offsets, 8 bits a slicer
    logic [95:0] best_low;
    logic [95:0] best_high;

    // Tracking state of each slicer, kept from the sweep
    logic [71:0] margin_low;    // codes from the reference down to its last passing code
    logic [71:0] margin_high;
    logic [59:0] drift;         // signed steps since the sweep
    logic [59:0] lost_windows;
    logic [11:0] held;
    logic        tracking;
    logic        track_high;
    logic [11:0] low_passed;

    function automatic logic [7:0] inner(input logic [7:0] code, input logic [5:0] margin,
                                         input logic high);
        logic [5:0] step;
        step = (margin > 6'd1) ? margin - 6'd1 : 6'd0;
        return high ? clamped(code, 8'(step)) : clamped(code, -$signed({2'b00, step}));
    endfunction

    function automatic logic [8:0] shifted(input logic [7:0] code, input logic signed [7:0] step);
        return 9'($signed({2'b00, code}) + step);
    endfunction

    function automatic logic [7:0] clamped(input logic [7:0] code, input logic signed [7:0] step);
        logic [8:0] sum;
        sum = shifted(code, step);
        return sum[8] ? (step < 0 ? 8'h00 : 8'hff) : sum[7:0];
    endfunction

    // Working values of the sequential block
    logic signed [8:0]  middle;
    logic [8:0]         code;
    logic signed [7:0]  low;
    logic signed [8:0]  width;
    logic [95:0]        probe;
    logic [95:0]        next_base;
    logic signed [4:0]  shift;
    logic [11:0]        slicer_pass;
    logic               stepped;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            middle      = '0;
            code        = '0;
            low         = '0;
            width       = '0;
            probe       = '0;
            next_base   = '0;
            shift       = '0;
            slicer_pass = '0;
            stepped     = '0;
            margin_low   <= '0;
            margin_high  <= '0;
            drift        <= '0;
            lost_windows <= '0;
            held         <= '0;
            tracking     <= 1'b0;
            track_high   <= 1'b0;
            low_passed   <= '0;
            centred      <= 1'b0;
            moved        <= 1'b0;
            frozen       <= 1'b0;
            finishing  <= 1'b0;
            busy       <= 1'b0;
            waiting    <= 1'b0;
            offset     <= '0;
            base       <= '0;
            in_run     <= '0;
            found      <= '0;
            run_low    <= '0;
            best_low   <= '0;
            best_high  <= '0;
            meas_start <= 1'b0;
            vref_we    <= '0;
            vref_wd    <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            meas_start <= 1'b0;
            vref_we    <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;

            if (finishing) begin
                // Each reference at the centre of its longest error-free run
                finishing <= 1'b0;
                done      <= 1'b1;
                fail      <= (found != 12'hfff);
                vref_we   <= '1;
                drift        <= '0;
                lost_windows <= '0;
                held         <= '0;
                frozen       <= 1'b0;
                for (int s = 0; s < 12; s++) begin : centre
                    middle = ($signed({best_low[8*s+7], best_low[8*s +: 8]}) +
                              $signed({best_high[8*s+7], best_high[8*s +: 8]})) >>> 1;
                    vref_wd[8*s +: 8] <= found[s] ? clamped(base[8*s +: 8], 8'(middle)) : base[8*s +: 8];
                    width = found[s] ? middle - $signed({best_low[8*s+7], best_low[8*s +: 8]}) : 9'sd0;
                    margin_low[6*s +: 6]  <= (width > 9'sd63) ? 6'd63 : 6'(width);
                    width = found[s] ? $signed({best_high[8*s+7], best_high[8*s +: 8]}) - middle : 9'sd0;
                    margin_high[6*s +: 6] <= (width > 9'sd63) ? 6'd63 : 6'(width);
                end
            end else if (start && track) begin
                // Tracking: the inner codes below, then above, each in its own window
                tracking   <= 1'b1;
                track_high <= 1'b0;
                waiting    <= 1'b0;
                centred    <= 1'b0;
                moved      <= 1'b0;
                base       <= vref_codes;
                vref_we    <= '1;
                for (int s = 0; s < 12; s++)
                    vref_wd[8*s +: 8] <= inner(vref_codes[8*s +: 8], margin_low[6*s +: 6], 1'b0);
            end else if (tracking) begin
                if (!waiting) begin
                    meas_start <= 1'b1;
                    waiting    <= 1'b1;
                end else if (meas_done) begin : track_step
                    waiting <= 1'b0;
                    for (int s = 0; s < 12; s++)
                        slicer_pass[s] = (counts[8*s +: 8] == 8'd0);
                    if (!track_high) begin
                        low_passed <= slicer_pass;
                        track_high <= 1'b1;
                        vref_we    <= '1;
                        for (int s = 0; s < 12; s++)
                            vref_wd[8*s +: 8] <= inner(base[8*s +: 8], margin_high[6*s +: 6], 1'b1);
                    end else begin
                        // Step toward the side that passed; both failing narrows the span
                        next_base = base;
                        stepped   = 1'b0;
                        for (int s = 0; s < 12; s++) begin : decide
                            shift = $signed(drift[5*s +: 5]);
                            if (held[s])
                                ;
                            else if (!low_passed[s] && slicer_pass[s]) begin
                                if (shift >= CLAMP || base[8*s +: 8] == 8'hff) begin
                                    held[s] <= 1'b1;
                                    frozen  <= 1'b1;
                                    fail    <= 1'b1;
                                end else begin
                                    next_base[8*s +: 8] = base[8*s +: 8] + 8'd1;
                                    stepped = 1'b1;
                                    drift[5*s +: 5] <= 5'(shift + 5'sd1);
                                end
                            end else if (low_passed[s] && !slicer_pass[s]) begin
                                if (shift <= -CLAMP || base[8*s +: 8] == 8'h00) begin
                                    held[s] <= 1'b1;
                                    frozen  <= 1'b1;
                                    fail    <= 1'b1;
                                end else begin
                                    next_base[8*s +: 8] = base[8*s +: 8] - 8'd1;
                                    stepped = 1'b1;
                                    drift[5*s +: 5] <= 5'(shift - 5'sd1);
                                end
                            end else if (!low_passed[s] && !slicer_pass[s] && !repeat_round) begin
                                if (margin_low[6*s +: 6] > 6'd1 && margin_high[6*s +: 6] > 6'd1) begin
                                    margin_low[6*s +: 6]  <= margin_low[6*s +: 6] - 6'd1;
                                    margin_high[6*s +: 6] <= margin_high[6*s +: 6] - 6'd1;
                                end else if (lost_windows[5*s +: 5] >= STREAK - 5'd1) begin
                                    held[s] <= 1'b1;
                                    frozen  <= 1'b1;
                                    fail    <= 1'b1;
                                end else
                                    lost_windows[5*s +: 5] <= lost_windows[5*s +: 5] + 5'd1;
                            end
                            if (low_passed[s] || slicer_pass[s])
                                lost_windows[5*s +: 5] <= '0;
                        end
                        tracking <= 1'b0;
                        moved    <= stepped;
                        centred  <= ((low_passed & slicer_pass) | held) == 12'hfff;
                        done     <= 1'b1;
                        vref_we  <= '1;
                        vref_wd  <= next_base;
                    end
                end
            end else if (start) begin
                busy    <= 1'b1;
                centred <= 1'b0;
                moved   <= 1'b0;
                waiting <= 1'b0;
                base    <= vref_codes;
                offset  <= -$signed({2'b00, span});
                in_run  <= '0;
                found   <= '0;
                vref_we <= '1;
                for (int s = 0; s < 12; s++)
                    vref_wd[8*s +: 8] <= clamped(vref_codes[8*s +: 8], -$signed({2'b00, span}));
            end else if (busy) begin
                if (!waiting) begin
                    meas_start <= 1'b1;
                    waiting    <= 1'b1;
                end else if (meas_done) begin : step
                    waiting <= 1'b0;

                    // Longest error-free run of offsets, codes outside 0..255 count as errors
                    for (int s = 0; s < 12; s++) begin : slicer
                        code = shifted(base[8*s +: 8], offset);
                        if (counts[8*s +: 8] == 8'd0 && !code[8]) begin
                            low = in_run[s] ? $signed(run_low[8*s +: 8]) : offset;
                            in_run[s]         <= 1'b1;
                            run_low[8*s +: 8] <= low;
                            if (!found[s] || offset - low > $signed(best_high[8*s +: 8]) - $signed(best_low[8*s +: 8])) begin
                                found[s]            <= 1'b1;
                                best_low[8*s +: 8]  <= low;
                                best_high[8*s +: 8] <= offset;
                            end
                        end else
                            in_run[s] <= 1'b0;
                    end

                    if (offset >= $signed({2'b00, span})) begin
                        busy      <= 1'b0;
                        finishing <= 1'b1;
                    end else begin
                        offset  <= offset + 8'sd1;
                        vref_we <= '1;
                        for (int s = 0; s < 12; s++)
                            vref_wd[8*s +: 8] <= clamped(base[8*s +: 8], offset + 8'sd1);
                    end
                end
            end
        end

endmodule
