// -----------------------------------------------------------------------------
// cal_reading.sv  swap-averaged trip code of the cal comparator
// -----------------------------------------------------------------------------

module cal_reading (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] settle,
    input  logic       cal_cmp,
    output logic [7:0] cal_dac,
    output logic       cal_swap,
    output logic       done,
    output logic [8:0] reading       // sum of both trip codes, half-code units
);

    logic       busy;
    logic [2:0] bit_index;
    logic [7:0] trial;
    logic [7:0] first_trip;
    logic [3:0] wait_count;
    logic       above;

    // cal_cmp reads 1 for a node above the reference in both swap states
    assign above = cal_cmp;

    // Working values of the sequential block
    logic [7:0]         kept;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            kept        = '0;
            busy       <= 1'b0;
            bit_index  <= '0;
            trial      <= '0;
            first_trip <= '0;
            wait_count <= '0;
            cal_dac    <= 8'h80;
            cal_swap   <= 1'b0;
            done       <= 1'b0;
            reading    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy       <= 1'b1;
                cal_swap   <= 1'b0;
                bit_index  <= 3'd7;
                trial      <= 8'h00;
                cal_dac    <= 8'h80;
                wait_count <= settle;
            end else if (busy) begin
                if (wait_count != 4'd0)
                    wait_count <= wait_count - 4'd1;
                else begin : decide
                    kept = above ? cal_dac : trial;
                    wait_count <= settle;
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        trial     <= kept;
                        cal_dac   <= kept | (8'h01 << (bit_index - 3'd1));
                    end else if (!cal_swap) begin
                        first_trip <= kept;
                        cal_swap   <= 1'b1;
                        bit_index  <= 3'd7;
                        trial      <= 8'h00;
                        cal_dac    <= 8'h80;
                    end else begin
                        reading  <= {1'b0, first_trip} + {1'b0, kept};
                        busy     <= 1'b0;
                        done     <= 1'b1;
                        cal_swap <= 1'b0;
                    end
                end
            end
        end

endmodule
