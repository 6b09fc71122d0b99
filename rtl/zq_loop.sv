// -----------------------------------------------------------------------------
// zq_loop.sv  pull-up and pull-down slice counts against RZQ
// -----------------------------------------------------------------------------

module zq_loop (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [1:0]        mode,          // 0/1: train pull-up/down, 2/3: refresh step
    input  logic [8:0]        target_pu,     // half-code units
    input  logic signed [5:0] pd_offset,
    input  logic [5:0]        count_pu,
    input  logic [5:0]        count_pd,
    output logic              read_start,
    output logic [1:0]        read_sel,
    input  logic              read_done,
    input  logic [8:0]        reading,
    output logic              pu_we,
    output logic              pd_we,
    output logic [5:0]        count_wd,
    output logic              done,
    output logic              fail,
    output logic [1:0]        frozen         // pull-up, pull-down
);

    localparam int CLAMP  = 4;
    localparam int STREAK = 16;

    localparam logic [2:0] IDLE = 3'd0, SEARCH = 3'd1, NEAR_LOW = 3'd2, NEAR_HIGH = 3'd3,
                           STEP = 3'd4, FINISH = 3'd5;

    logic [2:0]  state;
    logic        pull_down;
    logic        waiting;
    logic [2:0]  bit_index;
    logic [5:0]  found;
    logic [8:0]  reading_low;
    logic [5:0]  code;
    logic        code_fail;

    // Refresh state of each count: clamp centre, one-count slope, decision streak
    logic [5:0]  trained   [2];
    logic [8:0]  slope     [2];
    logic [4:0]  streak    [2];
    logic [1:0]  last_move [2];      // 0 none, 1 up, 2 down

    logic signed [10:0] target;
    logic signed [10:0] error;
    logic               keep_low;

    assign target   = pull_down ? $signed({2'b00, target_pu}) + pd_offset
                                : $signed({2'b00, target_pu});
    assign error    = $signed({2'b00, reading}) - target;
    assign read_sel = pull_down ? 2'd2 : 2'd1;

    // The pull-up node rises with its count and the pull-down node falls
    assign keep_low = pull_down ? (error > 0) : (error <= 0);

    // Working values of the sequential block
    logic signed [10:0] error_low;
    logic [9:0]         distance_low;
    logic [9:0]         distance_high;
    logic [1:0]         move;
    logic [4:0]         run;
    logic [5:0]         next;
    logic               beyond;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            error_low   = '0;
            distance_low= '0;
            distance_high= '0;
            move        = '0;
            run         = '0;
            next        = '0;
            beyond      = '0;
            state       <= IDLE;
            pull_down   <= 1'b0;
            waiting     <= 1'b0;
            bit_index   <= '0;
            found       <= '0;
            reading_low <= '0;
            code        <= '0;
            code_fail   <= 1'b0;
            read_start  <= 1'b0;
            pu_we       <= 1'b0;
            pd_we       <= 1'b0;
            count_wd    <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
            frozen      <= '0;
            for (int i = 0; i < 2; i++) begin
                trained[i]   <= 6'd32;
                slope[i]     <= 9'd1;
                streak[i]    <= '0;
                last_move[i] <= '0;
            end
        end else begin
            read_start <= 1'b0;
            pu_we      <= 1'b0;
            pd_we      <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        pull_down <= mode[0];
                        code_fail <= 1'b0;
                        if (!mode[1]) begin
                            frozen[mode[0]]    <= 1'b0;
                            streak[mode[0]]    <= '0;
                            last_move[mode[0]] <= '0;
                            found     <= '0;
                            bit_index <= 3'd5;
                            code      <= 6'd32;
                            state     <= SEARCH;
                        end else if (frozen[mode[0]]) begin
                            done <= 1'b1;
                        end else begin
                            code  <= mode[0] ? count_pd : count_pu;
                            state <= STEP;
                        end
                        waiting <= 1'b0;
                    end

                // Largest count on the low side of the target, one bit at a time
                SEARCH:
                    if (!waiting) begin
                        {pd_we, pu_we} <= pull_down ? 2'b10 : 2'b01;
                        count_wd   <= code;
                        read_start <= 1'b1;
                        waiting    <= 1'b1;
                    end else if (read_done) begin
                        waiting <= 1'b0;
                        if (bit_index == 3'd0) begin
                            found <= keep_low ? code : found;
                            code  <= keep_low ? code : found;
                            state <= NEAR_LOW;
                        end else begin
                            found     <= keep_low ? code : found;
                            code      <= (keep_low ? code : found) | (6'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end

                // Of the found count and the next, keep the one nearer the target
                NEAR_LOW:
                    if (!waiting) begin
                        {pd_we, pu_we} <= pull_down ? 2'b10 : 2'b01;
                        count_wd   <= code;
                        read_start <= 1'b1;
                        waiting    <= 1'b1;
                    end else if (read_done) begin
                        waiting     <= 1'b0;
                        reading_low <= reading;
                        if (code == 6'd63)
                            state <= FINISH;
                        else begin
                            code  <= code + 6'd1;
                            state <= NEAR_HIGH;
                        end
                    end

                NEAR_HIGH:
                    if (!waiting) begin
                        {pd_we, pu_we} <= pull_down ? 2'b10 : 2'b01;
                        count_wd   <= code;
                        read_start <= 1'b1;
                        waiting    <= 1'b1;
                    end else if (read_done) begin : nearer
                        waiting   <= 1'b0;
                        error_low = $signed({2'b00, reading_low}) - target;
                        distance_low  = error_low < 0 ? 10'(-error_low) : 10'(error_low);
                        distance_high = error < 0 ? 10'(-error) : 10'(error);
                        slope[pull_down] <= (reading > reading_low) ? ((reading - reading_low) | 9'd1)
                                                                   : ((reading_low - reading) | 9'd1);
                        if (distance_low <= distance_high)
                            code <= code - 6'd1;
                        state <= FINISH;
                    end

                FINISH: begin
                    {pd_we, pu_we}     <= pull_down ? 2'b10 : 2'b01;
                    count_wd           <= code;
                    trained[pull_down] <= code;
                    done               <= 1'b1;
                    fail               <= (code == 6'd0) || (code == 6'd63);
                    state              <= IDLE;
                end

                // Refresh: one count per window, one-count dead band, clamp and streak
                STEP:
                    if (!waiting) begin
                        read_start <= 1'b1;
                        waiting    <= 1'b1;
                    end else if (read_done) begin : decide
                        waiting <= 1'b0;
                        state   <= IDLE;
                        done    <= 1'b1;
                        if (error > $signed({2'b00, slope[pull_down]}))
                            move = pull_down ? 2'd1 : 2'd2;
                        else if (error < -$signed({2'b00, slope[pull_down]}))
                            move = pull_down ? 2'd2 : 2'd1;
                        else
                            move = 2'd0;
                        run = (move != 2'd0 && move == last_move[pull_down]) ? streak[pull_down] + 5'd1
                            : (move != 2'd0) ? 5'd1 : 5'd0;
                        next   = (move == 2'd1) ? code + 6'd1 : (move == 2'd2) ? code - 6'd1 : code;
                        beyond = (move == 2'd1 && (code == 6'd63 ||
                                                   {1'b0, next} > {1'b0, trained[pull_down]} + 7'(CLAMP))) ||
                                 (move == 2'd2 && (code == 6'd0 ||
                                                   {1'b0, next} + 7'(CLAMP) < {1'b0, trained[pull_down]}));
                        streak[pull_down]    <= run;
                        last_move[pull_down] <= move;
                        if (beyond || run >= 5'(STREAK)) begin
                            frozen[pull_down] <= 1'b1;
                            fail              <= 1'b1;
                        end else if (move != 2'd0) begin
                            {pd_we, pu_we} <= pull_down ? 2'b10 : 2'b01;
                            count_wd       <= next;
                        end
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
