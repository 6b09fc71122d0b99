// -----------------------------------------------------------------------------
// level_loop.sv  current-stage level codes and post codes
// -----------------------------------------------------------------------------

module level_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,          // 0 train, 1 refresh step, 2 measure only, 3 post codes
    input  logic [7:0]  swing_target,  // cal DAC codes
    input  logic [3:0]  post_count,
    input  logic [5:0]  count_pd,
    input  logic [20:0] level_codes,   // C0, C1, C2, signed, 7 bits each
    output logic        read_start,
    input  logic        read_done,
    input  logic [8:0]  reading,
    output logic        hold,
    output logic [1:0]  hold_symbol,
    output logic [2:0]  level_we,
    output logic [20:0] level_wd,
    output logic        post_we,
    output logic [17:0] post_wd,       // P0, P1, P2, sink magnitudes
    output logic        done,
    output logic        fail,
    output logic        frozen,
    output logic [26:0] readings       // last R0, R1, R2
);

    localparam int ITERATIONS = 48;
    localparam logic signed [12:0] CLAMP = 13'sd8;
    localparam int STREAK     = 16;
    localparam int HOLD_WAIT  = 8;

    localparam logic [2:0] IDLE = 3'd0, HOLD = 3'd1, READ = 3'd2, UPDATE = 3'd3, DIVIDE = 3'd4;

    logic [2:0]  state;
    logic [1:0]  run_mode;
    logic [1:0]  level;
    logic [3:0]  wait_count;
    logic        waiting;
    logic [5:0]  iteration;

    logic signed [6:0] code      [3];
    logic signed [6:0] trained   [3];
    logic [4:0]        streak    [3];
    logic [1:0]        last_move [3];

    always_comb
        for (int k = 0; k < 3; k++)
            code[k] = $signed(level_codes[7*k +: 7]);

    // -------------------------------------------------------------------------
    // Step errors in thirds of a half code: the loop equalizes the three steps
    // -------------------------------------------------------------------------

    logic signed [12:0] error [3];
    logic signed [12:0] r0, r1, r2;

    assign r0 = $signed({4'b0, readings[8:0]});
    assign r1 = $signed({4'b0, readings[17:9]});
    assign r2 = $signed({4'b0, readings[26:18]});

    // Level 3 sits at VDDQ, 511 in half codes
    always_comb begin
        error[0] = 13'sd3 * (r0 - 13'sd511 + $signed({4'b0, swing_target, 1'b0}));
        error[1] = 13'sd3 * r1 - 13'sd2 * r0 - 13'sd511;
        error[2] = 13'sd3 * r2 - r0 - 13'sd1022;
    end

    // -------------------------------------------------------------------------
    // Post codes: P(k) = post_count (|C0| - |C(3-k)|) / count_pd, rounded
    // -------------------------------------------------------------------------

    logic [10:0] dividend;
    logic [6:0]  divisor;
    logic [7:0]  remainder;
    logic [10:0] quotient;
    logic [3:0]  div_bit;

    function automatic logic signed [12:0] wide(input logic signed [6:0] value);
        return {{6{value[6]}}, value};
    endfunction

    function automatic logic [5:0] magnitude(input logic signed [6:0] value);
        return value[6] ? 6'(-value) : value[5:0];
    endfunction

    function automatic logic [10:0] post_dividend(input int k, input logic [3:0] share,
                                                  input logic [5:0] weight,
                                                  input logic signed [6:0] c0, c1, c2);
        logic [5:0] outer;
        logic [5:0] inner;
        logic [9:0] product;
        outer = magnitude(c0);
        inner = (k == 0) ? 6'd0 : (k == 1) ? magnitude(c2) : magnitude(c1);
        product = (outer > inner) ? 10'(share * (outer - inner)) : 10'd0;
        return {product, 1'b0} + {5'b0, weight};
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    assign hold_symbol = level;

    // Working values of the sequential block
    logic signed [6:0]  next [3];
    logic [1:0]         move [3];
    logic [4:0]         run  [3];
    logic               settled;
    logic               beyond;
    logic signed [12:0] step;
    logic [7:0]         partial;
    logic [10:0]        result;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            settled     = '0;
            beyond      = '0;
            step        = '0;
            partial     = '0;
            result      = '0;
            state      <= IDLE;
            run_mode   <= '0;
            level      <= '0;
            wait_count <= '0;
            waiting    <= 1'b0;
            iteration  <= '0;
            read_start <= 1'b0;
            hold       <= 1'b0;
            level_we   <= '0;
            level_wd   <= '0;
            post_we    <= 1'b0;
            post_wd    <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;
            frozen     <= 1'b0;
            readings   <= '0;
            dividend   <= '0;
            divisor    <= '0;
            remainder  <= '0;
            quotient   <= '0;
            div_bit    <= '0;
            for (int k = 0; k < 3; k++) begin
                trained[k]   <= '0;
                next[k]       = '0;
                move[k]       = '0;
                run[k]        = '0;
                streak[k]    <= '0;
                last_move[k] <= '0;
            end
        end else begin
            read_start <= 1'b0;
            level_we   <= '0;
            post_we    <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        run_mode  <= mode;
                        iteration <= '0;
                        level     <= '0;
                        if (mode == 2'd0) begin
                            frozen <= 1'b0;
                            for (int k = 0; k < 3; k++) begin
                                streak[k]    <= '0;
                                last_move[k] <= '0;
                            end
                        end
                        if (mode == 2'd3) begin
                            dividend  <= post_dividend(0, post_count, count_pd, code[0], code[1], code[2]);
                            divisor   <= {count_pd, 1'b0};
                            remainder <= '0;
                            quotient  <= '0;
                            div_bit   <= 4'd10;
                            state     <= DIVIDE;
                        end else if (mode == 2'd1 && frozen)
                            done <= 1'b1;
                        else begin
                            hold       <= 1'b1;
                            wait_count <= 4'(HOLD_WAIT);
                            state      <= HOLD;
                        end
                    end

                // Hold each level long enough for the pad to reach the comparator
                HOLD:
                    if (wait_count != 4'd0)
                        wait_count <= wait_count - 4'd1;
                    else begin
                        read_start <= 1'b1;
                        state      <= READ;
                    end

                READ:
                    if (read_done) begin
                        readings[9*level +: 9] <= reading;
                        if (level == 2'd2) begin
                            level <= '0;
                            hold  <= 1'b0;
                            state <= UPDATE;
                        end else begin
                            level      <= level + 2'd1;
                            wait_count <= 4'(HOLD_WAIT);
                            state      <= HOLD;
                        end
                    end

                UPDATE: begin : update
                    settled = 1'b1;
                    beyond  = 1'b0;
                    for (int k = 0; k < 3; k++) begin
                        next[k] = code[k];
                        move[k] = 2'd0;
                        run[k]  = 5'd0;
                        if (run_mode == 2'd0) begin
                            // Training: proportional step of up to 8 codes, half-count dead band
                            if (error[k] > 13'sd3 || error[k] < -13'sd3) begin
                                settled = 1'b0;
                                // One code moves a level by about six thirds; an eighth keeps
                                // the gain below one at every corner without a divider
                                step = error[k] >>> 3;
                                if (step == 13'sd0)
                                    step = (error[k] > 0) ? 13'sd1 : -13'sd1;
                                if (step > 13'sd8)
                                    step = 13'sd8;
                                if (step < -13'sd8)
                                    step = -13'sd8;
                                if (wide(code[k]) - step > 13'sd63)
                                    next[k] = 7'sd63;
                                else if (wide(code[k]) - step < -13'sd63)
                                    next[k] = -7'sd63;
                                else
                                    next[k] = 7'(code[k] - step[6:0]);
                            end
                        end else if (run_mode == 2'd1) begin
                            // Refresh: one code toward the target, one-count dead band
                            if (error[k] > 13'sd6)
                                move[k] = 2'd2;
                            else if (error[k] < -13'sd6)
                                move[k] = 2'd1;
                            run[k] = (move[k] != 2'd0 && move[k] == last_move[k]) ? streak[k] + 5'd1
                                   : (move[k] != 2'd0) ? 5'd1 : 5'd0;
                            next[k] = (move[k] == 2'd1) ? code[k] + 7'sd1
                                    : (move[k] == 2'd2) ? code[k] - 7'sd1 : code[k];
                            if ((move[k] == 2'd1 && (code[k] == 7'sd63 ||
                                     wide(next[k]) > wide(trained[k]) + CLAMP)) ||
                                (move[k] == 2'd2 && (code[k] == -7'sd63 ||
                                     wide(next[k]) < wide(trained[k]) - CLAMP)) ||
                                run[k] >= 5'(STREAK))
                                beyond = 1'b1;
                        end
                    end

                    state <= IDLE;
                    if (run_mode == 2'd0) begin
                        if (settled || iteration == 6'(ITERATIONS - 1)) begin
                            done <= 1'b1;
                            fail <= !settled;
                            for (int k = 0; k < 3; k++)
                                trained[k] <= code[k];
                        end else begin
                            iteration <= iteration + 6'd1;
                            level_we  <= 3'b111;
                            for (int k = 0; k < 3; k++)
                                level_wd[7*k +: 7] <= next[k];
                            hold       <= 1'b1;
                            wait_count <= 4'(HOLD_WAIT);
                            state      <= HOLD;
                        end
                    end else begin
                        done <= 1'b1;
                        if (run_mode == 2'd1) begin
                            for (int k = 0; k < 3; k++) begin
                                streak[k]    <= run[k];
                                last_move[k] <= move[k];
                            end
                            if (beyond) begin
                                frozen <= 1'b1;
                                fail   <= 1'b1;
                            end else begin
                                level_we <= {move[2] != 2'd0, move[1] != 2'd0, move[0] != 2'd0};
                                for (int k = 0; k < 3; k++)
                                    level_wd[7*k +: 7] <= next[k];
                            end
                        end
                    end
                end

                // Restoring division, one quotient bit a cycle, three codes in turn
                DIVIDE: begin : divide
                    partial = {remainder[6:0], dividend[div_bit]};
                    if (partial >= {1'b0, divisor}) begin
                        remainder <= partial - {1'b0, divisor};
                        quotient  <= quotient | (11'd1 << div_bit);
                    end else
                        remainder <= partial;
                    if (div_bit != 4'd0)
                        div_bit <= div_bit - 4'd1;
                    else begin : store
                        result = quotient | ((partial >= {1'b0, divisor}) ? 11'd1 : 11'd0);
                        if (divisor == 7'd0)
                            result = '0;
                        post_wd[6*level +: 6] <= (result > 11'd63) ? 6'd63 : result[5:0];
                        remainder <= '0;
                        quotient  <= '0;
                        div_bit   <= 4'd10;
                        if (level == 2'd2) begin
                            level   <= '0;
                            post_we <= 1'b1;
                            done    <= 1'b1;
                            state   <= IDLE;
                        end else begin
                            level    <= level + 2'd1;
                            dividend <= post_dividend(int'(level) + 1, post_count, count_pd,
                                                      code[0], code[1], code[2]);
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
