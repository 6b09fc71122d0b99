// -----------------------------------------------------------------------------
// offset_search.sv  slicer references from held levels at DC
// -----------------------------------------------------------------------------

module offset_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [5:0]  window_words,
    output logic        meas_start,
    input  logic        meas_done,
    input  logic [95:0] counts,       // ones of each slicer over the window
    output logic        hold,
    output logic [1:0]  hold_symbol,
    output logic [11:0] vref_we,
    output logic [95:0] vref_wd,
    output logic        done,
    output logic        fail
);

    logic        busy;
    logic        waiting;
    logic [2:0]  bit_index;
    logic [95:0] kept;
    logic [107:0] trip_sum;          // 9 bits a slicer
    logic        out_of_range;
    logic [1:0]  hold_level;

    assign hold_symbol = hold_level;

    // Working values of the sequential block
    logic [95:0]        trip;
    logic               range_hit;
    logic [107:0]       sum;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            trip        = '0;
            range_hit   = '0;
            sum         = '0;
            busy         <= 1'b0;
            waiting      <= 1'b0;
            bit_index    <= '0;
            kept         <= '0;
            trip_sum     <= '0;
            out_of_range <= 1'b0;
            hold         <= 1'b0;
            hold_level   <= '0;
            meas_start   <= 1'b0;
            vref_we      <= '0;
            vref_wd      <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            meas_start <= 1'b0;
            vref_we    <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;

            if (start) begin
                busy         <= 1'b1;
                waiting      <= 1'b0;
                hold         <= 1'b1;
                hold_level   <= 2'd0;
                bit_index    <= 3'd7;
                kept         <= '0;
                trip_sum     <= '0;
                out_of_range <= 1'b0;
                vref_we      <= '1;
                vref_wd      <= {12{8'h80}};
            end else if (busy) begin
                if (!waiting) begin
                    meas_start <= 1'b1;
                    waiting    <= 1'b1;
                end else if (meas_done) begin : decide
                    waiting <= 1'b0;

                    // Majority of the samples above the reference keeps the bit
                    for (int s = 0; s < 12; s++)
                        trip[8*s +: 8] = ({2'b0, counts[8*s +: 8]} > {3'b0, window_words, 1'b0})
                                       ? vref_wd[8*s +: 8] : kept[8*s +: 8];

                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        kept      <= trip;
                        vref_we   <= '1;
                        for (int s = 0; s < 12; s++)
                            vref_wd[8*s +: 8] <= trip[8*s +: 8] | (8'h01 << (bit_index - 3'd1));
                    end else begin : level_done
                        sum       = trip_sum;
                        range_hit = 1'b0;
                        for (int s = 0; s < 12; s++)
                            if ((s % 3) == int'(hold_level) || (s % 3) + 1 == int'(hold_level)) begin
                                sum[9*s +: 9] = sum[9*s +: 9] + {1'b0, trip[8*s +: 8]};
                                if (trip[8*s +: 8] == 8'h00 || trip[8*s +: 8] == 8'hff)
                                    range_hit = 1'b1;
                            end
                        trip_sum     <= sum;
                        out_of_range <= out_of_range | range_hit;
                        if (hold_level == 2'd3) begin
                            // Each reference midway between the trips on its two levels
                            busy    <= 1'b0;
                            hold    <= 1'b0;
                            vref_we <= '1;
                            for (int s = 0; s < 12; s++)
                                vref_wd[8*s +: 8] <= 8'((sum[9*s +: 9] + 9'd1) >> 1);
                            done <= 1'b1;
                            fail <= out_of_range | range_hit;
                        end else begin
                            hold_level <= hold_level + 2'd1;
                            bit_index  <= 3'd7;
                            kept       <= '0;
                            vref_we    <= '1;
                            vref_wd    <= {12{8'h80}};
                        end
                    end
                end
            end
        end

endmodule
