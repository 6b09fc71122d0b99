// -----------------------------------------------------------------------------
// train_seq.sv  training order, refresh windows, idle and time-outs
// -----------------------------------------------------------------------------

module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        refresh_window,
    input  logic        idle_req,
    input  logic [7:0]  lane_enable,
    input  logic [15:0] timeout,        // 256-cycle units
    input  logic [15:0] exit_settle,    // cycles
    input  logic [5:0]  exit_rounds,    // re-centring checks on idle exit, each for phases and references

    // Loops of each lane: done and fail pulses
    input  logic [7:0]  zq_done,     input logic [7:0] zq_fail,
    input  logic [7:0]  level_done,  input logic [7:0] level_fail,
    input  logic [7:0]  offset_done, input logic [7:0] offset_fail,
    input  logic [7:0]  symbol_done, input logic [7:0] symbol_fail,
    input  logic [7:0]  phase_done,  input logic [7:0] phase_fail,
    input  logic [7:0]  vref_done,   input logic [7:0] vref_fail,
    input  logic [7:0]  check_done,  input logic [7:0] check_fail,
    input  logic [7:0]  phase_centred,
    input  logic [7:0]  vref_centred,
    input  logic [7:0]  vref_moved,

    output logic [7:0]  zq_start,
    output logic [1:0]  zq_mode,
    output logic [7:0]  level_start,
    output logic [1:0]  level_mode,
    output logic [7:0]  offset_start,
    output logic [7:0]  symbol_start,
    output logic [7:0]  phase_start,
    output logic [1:0]  phase_mode,
    output logic [7:0]  vref_start,
    output logic        vref_track,
    output logic        repeat_round,       // a later reference round of a refresh window
    output logic [7:0]  check_start,

    output logic        tapen,
    output logic        cm_en,
    output logic        traffic,
    output logic        long_checks,
    output logic        period_checks,      // tracking probes over whole PRBS7 periods
    output logic        train_done,
    output logic        cal_fail,
    output logic        exit_unsettled,     // an idle exit ran out of rounds
    output logic [7:0]  lane_fail,
    output logic [15:0] status
);

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    localparam logic [3:0] WAIT_START = 4'd0,  ZQ_PU = 4'd1,     ZQ_PD = 4'd2,      LEVELS = 4'd3,
                           POST = 4'd4,        OFFSETS = 4'd5,   SYMBOL = 4'd6,     PHASE_MID = 4'd7,
                           VREF = 4'd8,        PHASE_ALL = 4'd9, CHECK = 4'd10,     TRAFFIC = 4'd11,
                           REFRESH = 4'd12,    IDLE = 4'd13,     EXIT_SETTLE = 4'd14, EXIT_CHECK = 4'd15;

    localparam logic [2:0] R_PU = 3'd0, R_PD = 3'd1, R_LEVEL = 3'd2, R_POST = 3'd3, R_RECEIVE = 3'd4;

    localparam int TRAFFIC_SETTLE = 16;

    // The reference check of a refresh window repeats while a reference still steps
    localparam logic [5:0] REFRESH_ROUNDS = 6'd4;

    logic [3:0]  step;
    logic [3:0]  fail_step;
    logic [2:0]  sub_step;
    logic        kick;
    logic [7:0]  pending;
    logic [23:0] step_cycles;
    logic [15:0] settle_count;
    logic [4:0]  traffic_wait;
    logic        window_seen;
    logic        refresh_pending;
    logic        idle_mode;
    logic        after_idle;
    logic        level_stepped;
    logic        timed_out;
    logic        receive_part;      // receive checks of a window or an exit: 0 phases, 1 references
    logic [5:0]  rounds_left;

    // Done and fail of the loop that serves the present step
    logic [7:0] step_done;
    logic [7:0] step_fail;

    always_comb begin
        step_done = '0;
        step_fail = '0;
        case (step)
            ZQ_PU, ZQ_PD:         begin step_done = zq_done;     step_fail = zq_fail;     end
            LEVELS, POST:         begin step_done = level_done;  step_fail = level_fail;  end
            OFFSETS:              begin step_done = offset_done; step_fail = offset_fail; end
            SYMBOL:               begin step_done = symbol_done; step_fail = symbol_fail; end
            PHASE_MID, PHASE_ALL: begin step_done = phase_done;  step_fail = phase_fail;  end
            VREF:                 begin step_done = vref_done;   step_fail = vref_fail;   end
            EXIT_CHECK:
                if (receive_part) begin step_done = vref_done;  step_fail = vref_fail;  end
                else              begin step_done = phase_done; step_fail = phase_fail; end
            CHECK:                begin step_done = check_done;  step_fail = check_fail;  end
            REFRESH:
                case (sub_step)
                    R_PU, R_PD:      begin step_done = zq_done;    step_fail = zq_fail;    end
                    R_LEVEL, R_POST: begin step_done = level_done; step_fail = level_fail; end
                    default:
                        if (receive_part) begin step_done = vref_done;  step_fail = vref_fail;  end
                        else              begin step_done = phase_done; step_fail = phase_fail; end
                endcase
            default: ;
        endcase
    end

    // Loop starts, one pulse on entry to a step
    always_comb begin
        zq_start     = '0;
        level_start  = '0;
        offset_start = '0;
        symbol_start = '0;
        phase_start  = '0;
        check_start  = '0;
        vref_start   = '0;
        vref_track   = 1'b0;
        zq_mode      = 2'd0;
        level_mode   = 2'd0;
        phase_mode   = 2'd0;
        case (step)
            ZQ_PU:     begin zq_start = {8{kick}} & lane_enable; zq_mode = 2'd0; end
            ZQ_PD:     begin zq_start = {8{kick}} & lane_enable; zq_mode = 2'd1; end
            LEVELS:    begin level_start = {8{kick}} & lane_enable; level_mode = 2'd0; end
            POST:      begin level_start = {8{kick}} & lane_enable; level_mode = 2'd3; end
            OFFSETS:   offset_start = {8{kick}} & lane_enable;
            SYMBOL:    symbol_start = {8{kick}} & lane_enable;
            PHASE_MID: begin phase_start = {8{kick}} & lane_enable; phase_mode = 2'd0; end
            VREF:      vref_start = {8{kick}} & lane_enable;
            PHASE_ALL: begin phase_start = {8{kick}} & lane_enable; phase_mode = 2'd1; end
            CHECK:     check_start = {8{kick}} & lane_enable;
            EXIT_CHECK:
                // The first reference round on exit is a sweep, since the references may
                // have moved further than one tracking step
                if (receive_part) begin
                    vref_start = {8{kick}} & lane_enable;
                    vref_track = (rounds_left != exit_rounds);
                end else begin
                    phase_start = {8{kick}} & lane_enable;
                    phase_mode  = 2'd3;
                end
            REFRESH:
                case (sub_step)
                    R_PU:    begin zq_start = {8{kick}} & lane_enable; zq_mode = 2'd2; end
                    R_PD:    begin zq_start = {8{kick}} & lane_enable; zq_mode = 2'd3; end
                    R_LEVEL: begin level_start = {8{kick}} & lane_enable;
                                   level_mode = after_idle ? 2'd2 : 2'd1; end
                    R_POST:  begin level_start = {8{kick}} & lane_enable; level_mode = 2'd3; end
                    default:
                        if (receive_part) begin vref_start = {8{kick}} & lane_enable; vref_track = 1'b1; end
                        else              begin phase_start = {8{kick}} & lane_enable; phase_mode = 2'd2; end
                endcase
            default: ;
        endcase
    end

    // -------------------------------------------------------------------------
    // Lane conditions
    // -------------------------------------------------------------------------

    always_comb begin
        tapen = !(step == WAIT_START || step == ZQ_PU || step == ZQ_PD || step == LEVELS ||
                  (step == REFRESH && sub_step == R_LEVEL));
        cm_en = !(step == WAIT_START || step == ZQ_PU || step == ZQ_PD || step == IDLE ||
                  (step == REFRESH && idle_mode));
        traffic = (step == TRAFFIC) && (traffic_wait == 5'd0);
        long_checks = (step == VREF || step == PHASE_ALL || step == EXIT_CHECK || step == REFRESH);
        period_checks = (step == REFRESH);
        repeat_round  = (step == REFRESH) && receive_part && (rounds_left != REFRESH_ROUNDS);
    end

    assign status = {1'b0, sub_step, timed_out, idle_mode, step == TRAFFIC, cal_fail, train_done,
                     fail_step, step};

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    logic refresh_edge;
    assign refresh_edge = refresh_window && !window_seen;

    // Working values of the sequential block
    logic [7:0]         left;
    logic               finished;
    logic               failed;
    logic               expired;
    logic               settled;
    logic               stepping;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            left        = '0;
            finished    = '0;
            failed      = '0;
            expired     = '0;
            settled     = '0;
            stepping    = '0;
            step            <= WAIT_START;
            fail_step       <= '0;
            sub_step        <= '0;
            kick            <= 1'b0;
            pending         <= '0;
            step_cycles     <= '0;
            settle_count    <= '0;
            traffic_wait    <= '0;
            window_seen     <= 1'b0;
            refresh_pending <= 1'b0;
            idle_mode       <= 1'b0;
            after_idle      <= 1'b0;
            level_stepped   <= 1'b0;
            timed_out       <= 1'b0;
            receive_part    <= 1'b0;
            rounds_left     <= '0;
            exit_unsettled  <= 1'b0;
            train_done      <= 1'b0;
            cal_fail        <= 1'b0;
            lane_fail       <= '0;
        end else begin : advance
            kick        <= 1'b0;
            window_seen <= refresh_window;
            if (refresh_edge && step >= TRAFFIC)
                refresh_pending <= 1'b1;
            if (traffic_wait != 5'd0)
                traffic_wait <= traffic_wait - 5'd1;

            left     = kick ? (lane_enable & ~step_done) : (pending & ~step_done);
            finished = !kick && (left == 8'd0);
            failed   = (step_fail & (kick ? lane_enable : pending)) != 8'd0;
            expired  = step_cycles[23:8] >= timeout;
            pending  <= left;
            if (failed) begin
                lane_fail <= lane_fail | (step_fail & (kick ? lane_enable : pending));
                cal_fail  <= 1'b1;
                fail_step <= step;
            end

            if (kick || step == WAIT_START || step == TRAFFIC || step == IDLE)
                step_cycles <= '0;
            else
                step_cycles <= step_cycles + 24'd1;

            if (start) begin
                step            <= ZQ_PU;
                kick            <= 1'b1;
                train_done      <= 1'b0;
                cal_fail        <= 1'b0;
                lane_fail       <= '0;
                fail_step       <= '0;
                timed_out       <= 1'b0;
                idle_mode       <= 1'b0;
                after_idle      <= 1'b0;
                refresh_pending <= 1'b0;
                receive_part    <= 1'b0;
                exit_unsettled  <= 1'b0;
            end else if (expired && step != WAIT_START && step != TRAFFIC && step != IDLE) begin
                // A step that overruns its time-out raises cal-fail; training stops there
                cal_fail  <= 1'b1;
                fail_step <= step;
                timed_out <= 1'b1;
                if (step == REFRESH || step == EXIT_SETTLE || step == EXIT_CHECK) begin
                    step         <= idle_mode ? IDLE : TRAFFIC;
                    receive_part <= 1'b0;
                    traffic_wait <= 5'(TRAFFIC_SETTLE);
                end else
                    step <= WAIT_START;
            end else
                case (step)
                    WAIT_START: ;

                    ZQ_PU, ZQ_PD, LEVELS, POST, OFFSETS, SYMBOL, PHASE_MID, VREF, PHASE_ALL, CHECK:
                        if (failed)
                            step <= WAIT_START;
                        else if (finished) begin
                            kick <= 1'b1;
                            if (step == CHECK) begin
                                step         <= TRAFFIC;
                                train_done   <= 1'b1;
                                traffic_wait <= 5'(TRAFFIC_SETTLE);
                                kick         <= 1'b0;
                            end else
                                step <= step + 4'd1;
                        end

                    TRAFFIC:
                        if (refresh_pending || refresh_edge) begin
                            refresh_pending <= 1'b0;
                            step        <= REFRESH;
                            sub_step    <= R_PU;
                            kick        <= 1'b1;
                            rounds_left <= REFRESH_ROUNDS;
                        end else if (idle_req) begin
                            step      <= IDLE;
                            idle_mode <= 1'b1;
                        end

                    IDLE:
                        if (refresh_pending || refresh_edge) begin
                            refresh_pending <= 1'b0;
                            step     <= REFRESH;
                            sub_step <= R_PU;
                            kick     <= 1'b1;
                        end else if (!idle_req) begin
                            step         <= EXIT_SETTLE;
                            settle_count <= exit_settle;
                        end

                    // Stage on again: wait for the bias to settle, then re-centre the phases
                    // and then the references before traffic
                    EXIT_SETTLE:
                        if (settle_count <= 16'd1) begin
                            step         <= EXIT_CHECK;
                            kick         <= 1'b1;
                            idle_mode    <= 1'b0;
                            after_idle   <= 1'b1;
                            receive_part <= 1'b0;
                            rounds_left  <= exit_rounds;
                        end else
                            settle_count <= settle_count - 16'd1;

                    // Each check repeats until every code passed on both sides or the
                    // rounds run out; a part left unsettled is shown in the status
                    EXIT_CHECK:
                        if (finished) begin
                            settled = ((receive_part ? vref_centred : phase_centred) & lane_enable) == lane_enable;
                            kick    <= 1'b1;
                            if (!settled && rounds_left > 6'd1)
                                rounds_left <= rounds_left - 6'd1;
                            else begin
                                if (!settled)
                                    exit_unsettled <= 1'b1;
                                if (!receive_part) begin
                                    receive_part <= 1'b1;
                                    rounds_left  <= exit_rounds;
                                end else begin
                                    receive_part <= 1'b0;
                                    kick         <= 1'b0;
                                    step         <= TRAFFIC;
                                    traffic_wait <= 5'(TRAFFIC_SETTLE);
                                end
                            end
                        end

                    // One step of each loop per window; no level step or phase check in idle
                    REFRESH:
                        if (finished) begin
                            kick <= 1'b1;
                            case (sub_step)
                                R_PU: sub_step <= R_PD;
                                R_PD:
                                    if (idle_mode) begin
                                        step <= IDLE;
                                        kick <= 1'b0;
                                    end else
                                        sub_step <= R_LEVEL;
                                R_LEVEL: begin
                                    after_idle <= 1'b0;
                                    sub_step   <= after_idle ? R_RECEIVE : R_POST;
                                end
                                R_POST: sub_step <= R_RECEIVE;
                                default: begin
                                    stepping = (vref_moved & lane_enable) != 8'd0;
                                    if (!receive_part) begin
                                        receive_part <= 1'b1;
                                        rounds_left  <= REFRESH_ROUNDS;
                                    end else if (stepping && rounds_left > 6'd1)
                                        rounds_left <= rounds_left - 6'd1;
                                    else begin
                                        receive_part <= 1'b0;
                                        step         <= TRAFFIC;
                                        kick         <= 1'b0;
                                        traffic_wait <= 5'(TRAFFIC_SETTLE);
                                    end
                                end
                            endcase
                        end

                    default: step <= WAIT_START;
                endcase
        end

endmodule
