// -----------------------------------------------------------------------------
// vref_search.sv  slicer reference centring on PRBS
// -----------------------------------------------------------------------------

module vref_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [5:0]  span,
    input  logic [95:0] vref_codes,
    output logic        meas_start,
    input  logic        meas_done,
    input  logic [95:0] counts,
    output logic [11:0] vref_we,
    output logic [95:0] vref_wd,
    output logic        done,
    output logic        fail
);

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

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            middle      = '0;
            code        = '0;
            low         = '0;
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
                for (int s = 0; s < 12; s++) begin : centre
                    middle = ($signed({best_low[8*s+7], best_low[8*s +: 8]}) +
                              $signed({best_high[8*s+7], best_high[8*s +: 8]})) >>> 1;
                    vref_wd[8*s +: 8] <= found[s] ? clamped(base[8*s +: 8], 8'(middle)) : base[8*s +: 8];
                end
            end else if (start) begin
                busy    <= 1'b1;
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
