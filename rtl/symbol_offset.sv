// -----------------------------------------------------------------------------
// symbol_offset.sv  common symbol offset nearest mid-range
// -----------------------------------------------------------------------------

module symbol_offset (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [6:0]  first,
    input  logic [3:0]  candidates,
    input  logic        lag_ok,
    output logic        offset_we,
    output logic [6:0]  offset_wd,
    output logic        sweep_start,
    input  logic        sweep_done,
    input  logic [3:0]  found,
    input  logic [27:0] edge_low,
    input  logic [27:0] edge_high,
    output logic [3:0]  phase_we,
    output logic [27:0] phase_wd,
    output logic        done,
    output logic        fail
);

    localparam logic [1:0] IDLE = 2'd0, ALIGN = 2'd1, SWEEP = 2'd2;

    logic [1:0]  state;
    logic [3:0]  remaining;
    logic [1:0]  align_wait;
    logic        best_valid;
    logic [6:0]  best_offset;
    logic [6:0]  best_cost;
    logic [27:0] best_centre;

    // Working values of the sequential block
    logic [27:0]        centre;
    logic [6:0]         cost;
    logic [6:0]         middle;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            centre      = '0;
            cost        = '0;
            middle      = '0;
            state       <= IDLE;
            remaining   <= '0;
            align_wait  <= '0;
            best_valid  <= 1'b0;
            best_offset <= '0;
            best_cost   <= '0;
            best_centre <= '0;
            offset_we   <= 1'b0;
            offset_wd   <= '0;
            sweep_start <= 1'b0;
            phase_we    <= '0;
            phase_wd    <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            offset_we   <= 1'b0;
            sweep_start <= 1'b0;
            phase_we    <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        best_valid <= 1'b0;
                        remaining  <= (candidates == 4'd0) ? 4'd1 : candidates;
                        offset_we  <= 1'b1;
                        offset_wd  <= (first > 7'd126) ? 7'd0 : first;
                        align_wait <= 2'd3;
                        state      <= ALIGN;
                    end

                // The checker moves one symbol a word toward the new offset
                ALIGN:
                    if (align_wait != 2'd0)
                        align_wait <= align_wait - 2'd1;
                    else if (lag_ok) begin
                        sweep_start <= 1'b1;
                        state       <= SWEEP;
                    end

                SWEEP:
                    if (sweep_done) begin : score
                        cost = '0;
                        for (int p = 0; p < 4; p++) begin : distance
                            middle = 7'(({1'b0, edge_low[7*p +: 7]} + {1'b0, edge_high[7*p +: 7]}) >> 1);
                            centre[7*p +: 7] = middle;
                            if (middle >= 7'd64 && middle - 7'd64 > cost)
                                cost = middle - 7'd64;
                            if (middle < 7'd64 && 7'd64 - middle > cost)
                                cost = 7'd64 - middle;
                        end
                        if (found == 4'hf && (!best_valid || cost < best_cost)) begin
                            best_valid  <= 1'b1;
                            best_offset <= offset_wd;
                            best_cost   <= cost;
                            best_centre <= centre;
                        end

                        if (remaining == 4'd1) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            if (found == 4'hf && (!best_valid || cost < best_cost)) begin
                                offset_we <= 1'b1;
                                phase_we  <= '1;
                                phase_wd  <= centre;
                            end else if (best_valid) begin
                                offset_we <= 1'b1;
                                offset_wd <= best_offset;
                                phase_we  <= '1;
                                phase_wd  <= best_centre;
                            end else
                                fail <= 1'b1;
                        end else begin
                            remaining  <= remaining - 4'd1;
                            offset_we  <= 1'b1;
                            offset_wd  <= (offset_wd == 7'd126) ? 7'd0 : offset_wd + 7'd1;
                            align_wait <= 2'd3;
                            state      <= ALIGN;
                        end
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
