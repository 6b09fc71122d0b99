// -----------------------------------------------------------------------------
// phase_search.sv  phase code sweeps and refresh tracking
// -----------------------------------------------------------------------------

module phase_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,          // 0 sweep on middle slicers, 1 sweep on all, 2 track, 3 exit
    input  logic        coarse,        // every fourth code over the whole range
    input  logic [5:0]  span,          // otherwise every code within span of the present one
    input  logic [27:0] phase_codes,
    output logic        meas_start,
    input  logic        meas_done,
    input  logic [95:0] counts,
    output logic [3:0]  phase_we,
    output logic [27:0] phase_wd,
    output logic [27:0] edge_low,      // first passing code of each span
    output logic [27:0] edge_high,     // last passing code of each span
    output logic [3:0]  found,
    output logic        centred,       // both inner codes of every phase passed
    output logic        done,
    output logic        fail
);

    localparam logic [3:0] IDLE = 4'd0, PROBE = 4'd1, SWEEP = 4'd2, CHECK_LOW = 4'd3,
                           CHECK_HIGH = 4'd4, CENTRE = 4'd5, WALK_CENTRE = 4'd6,
                           WALK_DOWN = 4'd7, WALK_UP = 4'd8, WALK_TURN = 4'd9, WALK_END = 4'd10,
                           HUNT = 4'd11;

    logic [3:0]  state;
    logic [3:0]  after_probe;
    logic        waiting;
    logic        all_slicers;
    logic        stride_four;
    logic [7:0]  sweep_index;
    logic [7:0]  last_index;
    logic [27:0] first_code;
    logic [3:0]  passed;
    logic [3:0]  low_passed;
    logic [3:0]  walking;
    logic [3:0]  active;
    logic [3:0]  in_run;
    logic [27:0] run_low;
    logic [27:0] centre;
    logic        lost;
    logic [19:0] lost_windows;      // windows in a row whose centre failed, 5 bits a phase

    // Exit search for a passing code when the centre itself fails
    logic        hunt_enable;
    logic        hunted;
    logic [3:0]  hunting;
    logic [3:0]  centre_passed;
    logic [5:0]  hunt_distance;
    logic        hunt_high;

    // Tracking probes one code inside each end of the error-free span
    logic [27:0] inner_low;
    logic [27:0] inner_high;

    for (genvar p = 0; p < 4; p++) begin : inner
        assign inner_low[7*p +: 7]  = (edge_low[7*p +: 7] == 7'd127) ? 7'd127 : edge_low[7*p +: 7] + 7'd1;
        assign inner_high[7*p +: 7] = (edge_high[7*p +: 7] == 7'd0) ? 7'd0 : edge_high[7*p +: 7] - 7'd1;
    end

    // Error-free decision of each phase from the last window
    logic [3:0] window_pass;
    always_comb
        for (int p = 0; p < 4; p++)
            window_pass[p] = (counts[8*(3*p+1) +: 8] == 8'd0) &&
                             (!all_slicers || (counts[8*(3*p) +: 8] == 8'd0 &&
                                               counts[8*(3*p+2) +: 8] == 8'd0));

    function automatic logic [6:0] middle(input logic [6:0] low, input logic [6:0] high);
        return 7'(({1'b0, low} + {1'b0, high}) >> 1);
    endfunction

    // Codes distance away from each centre on one side, the other side at a range end
    function automatic logic [27:0] hunt_codes(input logic [27:0] centres, input logic [3:0] mask,
                                               input logic [5:0] distance, input logic high);
        logic [7:0] below, above;
        hunt_codes = centres;
        for (int p = 0; p < 4; p++)
            if (mask[p]) begin
                below = {1'b0, centres[7*p +: 7]} - {2'b0, distance};
                above = {1'b0, centres[7*p +: 7]} + {2'b0, distance};
                if (high)
                    hunt_codes[7*p +: 7] = (above <= 8'd127) ? above[6:0] : below[6:0];
                else
                    hunt_codes[7*p +: 7] = below[7] ? above[6:0] : below[6:0];
            end
    endfunction

    // Working values of the sequential block
    logic [27:0]        window_low;
    logic [7:0]         next_index;
    logic [27:0]        next_codes;
    logic [7:0]         code;
    logic [6:0]         next_code;
    logic [6:0]         low;
    logic [27:0]        next_centre;
    logic [3:0]         both_failed;
    logic               saturated;
    logic [3:0]         keep;
    logic [27:0]        probe;
    logic [3:0]         left;
    logic [5:0]         next_distance;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_low  = '0;
            next_index  = '0;
            next_codes  = '0;
            code        = '0;
            next_code   = '0;
            low         = '0;
            next_centre = '0;
            both_failed = '0;
            saturated   = '0;
            keep        = '0;
            probe       = '0;
            left        = '0;
            next_distance = '0;
            state       <= IDLE;
            after_probe <= IDLE;
            waiting     <= 1'b0;
            all_slicers <= 1'b0;
            stride_four <= 1'b0;
            sweep_index <= '0;
            last_index  <= '0;
            first_code  <= '0;
            passed      <= '0;
            low_passed  <= '0;
            walking     <= '0;
            active      <= '0;
            in_run      <= '0;
            run_low     <= '0;
            centre      <= '0;
            lost        <= 1'b0;
            lost_windows <= '0;
            hunt_enable <= 1'b0;
            hunted      <= 1'b0;
            hunting     <= '0;
            centre_passed <= '0;
            hunt_distance <= '0;
            hunt_high   <= 1'b0;
            centred     <= 1'b0;
            meas_start  <= 1'b0;
            phase_we    <= '0;
            phase_wd    <= '0;
            edge_low    <= '0;
            edge_high   <= '0;
            found       <= '0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            meas_start <= 1'b0;
            phase_we   <= '0;
            done       <= 1'b0;
            fail       <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        all_slicers <= (mode != 2'd0);
                        stride_four <= coarse;
                        lost        <= 1'b0;
                        centred     <= 1'b0;
                        hunt_enable <= (mode == 2'd3);
                        hunted      <= 1'b0;
                        hunting     <= '0;
                        if (mode[1]) begin
                            centre   <= phase_codes;
                            phase_we <= '1;
                            phase_wd <= inner_low;
                            after_probe <= CHECK_LOW;
                        end else begin
                            for (int p = 0; p < 4; p++)
                                window_low[7*p +: 7] = (coarse || phase_codes[7*p +: 7] < {1'b0, span})
                                                     ? 7'd0 : phase_codes[7*p +: 7] - {1'b0, span};
                            found       <= '0;
                            in_run      <= '0;
                            sweep_index <= '0;
                            last_index  <= coarse ? 8'd127 : {1'b0, span, 1'b0};
                            first_code  <= window_low;
                            phase_we    <= '1;
                            phase_wd    <= window_low;
                            after_probe <= SWEEP;
                        end
                        state <= PROBE;
                    end

                // One window with the codes now on phase_wd
                PROBE:
                    if (!waiting) begin
                        meas_start <= 1'b1;
                        waiting    <= 1'b1;
                    end else if (meas_done) begin
                        waiting <= 1'b0;
                        passed  <= window_pass;
                        state   <= after_probe;
                    end

                // Longest error-free run of each phase
                SWEEP: begin
                    for (int p = 0; p < 4; p++) begin
                        code = {1'b0, first_code[7*p +: 7]} + sweep_index;
                        if (passed[p] && code <= 8'd127) begin
                            low = in_run[p] ? run_low[7*p +: 7] : code[6:0];
                            in_run[p]         <= 1'b1;
                            run_low[7*p +: 7] <= low;
                            if (!found[p] || code[6:0] - low > edge_high[7*p +: 7] - edge_low[7*p +: 7]) begin
                                found[p]            <= 1'b1;
                                edge_low[7*p +: 7]  <= low;
                                edge_high[7*p +: 7] <= code[6:0];
                            end
                        end else
                            in_run[p] <= 1'b0;
                    end

                    next_index = sweep_index + (stride_four ? 8'd4 : 8'd1);
                    for (int p = 0; p < 4; p++) begin
                        code = {1'b0, first_code[7*p +: 7]} + next_index;
                        next_codes[7*p +: 7] = (code > 8'd127) ? 7'd127 : code[6:0];
                    end
                    if (next_index > last_index)
                        state <= CENTRE;
                    else begin
                        sweep_index <= next_index;
                        phase_we    <= '1;
                        phase_wd    <= next_codes;
                        after_probe <= SWEEP;
                        state       <= PROBE;
                    end
                end

                CENTRE: begin
                    phase_we <= '1;
                    for (int p = 0; p < 4; p++)
                        phase_wd[7*p +: 7] <= found[p] ? middle(edge_low[7*p +: 7], edge_high[7*p +: 7])
                                                       : phase_codes[7*p +: 7];
                    done  <= 1'b1;
                    fail  <= (found != 4'hf) || lost;
                    state <= IDLE;
                end

                // Tracking: probe the first and last passing codes of each span
                CHECK_LOW: begin
                    low_passed  <= passed;
                    phase_we    <= '1;
                    phase_wd    <= inner_high;
                    after_probe <= CHECK_HIGH;
                    state       <= PROBE;
                end

                CHECK_HIGH: begin : move
                    next_centre = centre;
                    both_failed = '0;
                    saturated   = 1'b0;
                    for (int p = 0; p < 4; p++) begin
                        if (hunt_enable) begin
                            // Exit: any failing inner code finds both edges again
                            if (!low_passed[p] || !passed[p])
                                both_failed[p] = 1'b1;
                        end else if (!low_passed[p] && passed[p]) begin
                            if (centre[7*p +: 7] == 7'd127 || edge_high[7*p +: 7] == 7'd127)
                                saturated = 1'b1;
                            else begin
                                next_centre[7*p +: 7] = centre[7*p +: 7] + 7'd1;
                                edge_low[7*p +: 7]    <= edge_low[7*p +: 7] + 7'd1;
                                edge_high[7*p +: 7]   <= edge_high[7*p +: 7] + 7'd1;
                            end
                        end else if (low_passed[p] && !passed[p]) begin
                            if (centre[7*p +: 7] == 7'd0 || edge_low[7*p +: 7] == 7'd0)
                                saturated = 1'b1;
                            else begin
                                next_centre[7*p +: 7] = centre[7*p +: 7] - 7'd1;
                                edge_low[7*p +: 7]    <= edge_low[7*p +: 7] - 7'd1;
                                edge_high[7*p +: 7]   <= edge_high[7*p +: 7] - 7'd1;
                            end
                        end else if (!low_passed[p] && !passed[p])
                            both_failed[p] = 1'b1;
                        if (low_passed[p] || passed[p])
                            lost_windows[5*p +: 5] <= '0;
                    end
                    centre   <= next_centre;
                    lost     <= saturated;
                    centred  <= (low_passed & passed) == 4'hf;
                    walking  <= both_failed;
                    phase_we <= '1;
                    phase_wd <= next_centre;
                    if (both_failed != 4'd0) begin
                        // Both inner codes failed: find the edges again from the centre
                        after_probe <= WALK_CENTRE;
                        state       <= PROBE;
                    end else begin
                        done  <= 1'b1;
                        fail  <= saturated;
                        state <= IDLE;
                    end
                end

                // Outward search from a passing centre. In a refresh window a failing centre
                // keeps its code for the next window, and cal-fail follows only after 16 such
                // windows in a row, so one noisy probe does not end tracking. On idle exit the
                // eye may have moved past the centre, so codes on both sides are tried first.
                WALK_CENTRE: begin : walk_centre
                    probe = phase_wd;
                    keep  = '0;
                    if (hunt_enable && !hunted && (walking & ~passed) != 4'd0) begin
                        hunted        <= 1'b1;
                        hunting       <= walking & ~passed;
                        centre_passed <= walking & passed;
                        hunt_distance <= 6'd1;
                        hunt_high     <= 1'b0;
                        phase_we      <= '1;
                        phase_wd      <= hunt_codes(centre, walking & ~passed, 6'd1, 1'b0);
                        after_probe   <= HUNT;
                        state         <= PROBE;
                    end else begin
                        for (int p = 0; p < 4; p++)
                            if (walking[p]) begin
                                if (!passed[p]) begin
                                    if (hunted || lost_windows[5*p +: 5] >= 5'd15)
                                        lost <= 1'b1;
                                    if (lost_windows[5*p +: 5] != 5'd16)
                                        lost_windows[5*p +: 5] <= lost_windows[5*p +: 5] + 5'd1;
                                end else begin
                                    lost_windows[5*p +: 5] <= '0;
                                    edge_low[7*p +: 7]  <= centre[7*p +: 7];
                                    edge_high[7*p +: 7] <= centre[7*p +: 7];
                                    if (centre[7*p +: 7] != 7'd0) begin
                                        keep[p] = 1'b1;
                                        probe[7*p +: 7] = centre[7*p +: 7] - 7'd1;
                                    end
                                end
                            end
                        walking  <= walking & passed;
                        active   <= keep;
                        phase_we <= '1;
                        phase_wd <= probe;
                        after_probe <= WALK_DOWN;
                        state    <= (keep != 4'd0) ? PROBE : WALK_TURN;
                    end
                end

                // Codes one step further out each probe, below then above the centre.
                // A passing code becomes the centre that the walk starts from.
                HUNT: begin : hunt
                    next_centre = centre;
                    left        = hunting;
                    for (int p = 0; p < 4; p++)
                        if (hunting[p] && passed[p]) begin
                            next_centre[7*p +: 7] = phase_wd[7*p +: 7];
                            left[p] = 1'b0;
                        end
                    centre_passed <= centre_passed | (hunting & ~left);
                    next_distance = hunt_high ? hunt_distance + 6'd1 : hunt_distance;
                    centre <= next_centre;
                    if (left == 4'd0 || next_distance > span || next_distance == 6'd0) begin
                        hunting  <= '0;
                        passed   <= centre_passed | (hunting & ~left);
                        phase_we <= '1;
                        phase_wd <= next_centre;
                        state    <= WALK_CENTRE;
                    end else begin
                        hunting       <= left;
                        hunt_distance <= next_distance;
                        hunt_high     <= !hunt_high;
                        phase_we      <= '1;
                        phase_wd      <= hunt_codes(next_centre, left, next_distance, !hunt_high);
                        after_probe   <= HUNT;
                        state         <= PROBE;
                    end
                end

                WALK_DOWN, WALK_UP: begin : walk
                    probe = phase_wd;
                    keep  = '0;
                    for (int p = 0; p < 4; p++)
                        if (active[p] && passed[p]) begin
                            if (state == WALK_DOWN) begin
                                edge_low[7*p +: 7] <= probe[7*p +: 7];
                                if (probe[7*p +: 7] != 7'd0) begin
                                    keep[p] = 1'b1;
                                    probe[7*p +: 7] = probe[7*p +: 7] - 7'd1;
                                end
                            end else begin
                                edge_high[7*p +: 7] <= probe[7*p +: 7];
                                if (probe[7*p +: 7] != 7'd127) begin
                                    keep[p] = 1'b1;
                                    probe[7*p +: 7] = probe[7*p +: 7] + 7'd1;
                                end
                            end
                        end
                    active <= keep;
                    if (keep != 4'd0) begin
                        phase_we    <= '1;
                        phase_wd    <= probe;
                        after_probe <= state;
                        state       <= PROBE;
                    end else
                        state <= (state == WALK_DOWN) ? WALK_TURN : WALK_END;
                end

                WALK_TURN: begin : turn
                    probe = centre;
                    keep  = '0;
                    for (int p = 0; p < 4; p++)
                        if (walking[p] && centre[7*p +: 7] != 7'd127) begin
                            keep[p] = 1'b1;
                            probe[7*p +: 7] = centre[7*p +: 7] + 7'd1;
                        end
                    active      <= keep;
                    phase_we    <= '1;
                    phase_wd    <= probe;
                    after_probe <= WALK_UP;
                    state       <= (keep != 4'd0) ? PROBE : WALK_END;
                end

                WALK_END: begin : walk_end
                    next_centre = centre;
                    for (int p = 0; p < 4; p++)
                        if (walking[p])
                            next_centre[7*p +: 7] = middle(edge_low[7*p +: 7], edge_high[7*p +: 7]);
                    centre   <= next_centre;
                    phase_we <= '1;
                    phase_wd <= next_centre;
                    done     <= 1'b1;
                    fail     <= lost;
                    state    <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end

endmodule
