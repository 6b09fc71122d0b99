// -----------------------------------------------------------------------------
// regs.sv  APB register block, lane codes and branch codes
// -----------------------------------------------------------------------------

module regs (
    input  logic         clk,
    input  logic         rst_n,

    // APB
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [11:0]  paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,

    // Status
    input  logic [15:0]  status,
    input  logic         exit_unsettled,
    input  logic [7:0]   lane_fail,
    input  logic [31:0]  lane_frozen,       // pull-up, pull-down, levels, references per lane
    input  logic [127:0] traffic_errors,
    input  logic         tapen,

    // Settings
    output logic         start,
    output logic         clear,
    output logic [7:0]   lane_enable,
    output logic [7:0]   swing_target,
    output logic [8:0]   zq_target,
    output logic [5:0]   zq_pd_offset,
    output logic [3:0]   post_count,
    output logic [3:0]   cal_settle,
    output logic [3:0]   rx_settle,
    output logic [5:0]   check_words,
    output logic [6:0]   symbol_first,
    output logic [3:0]   symbol_candidates,
    output logic [5:0]   vref_span,
    output logic [5:0]   phase_span,
    output logic [15:0]  exit_settle,
    output logic [5:0]   exit_rounds,
    output logic [15:0]  timeout,

    // Loop writes
    input  logic [7:0]   pu_we,
    input  logic [7:0]   pd_we,
    input  logic [47:0]  count_wd,          // shared by pull-up and pull-down
    input  logic [23:0]  level_we,
    input  logic [167:0] level_wd,
    input  logic [7:0]   post_we,
    input  logic [143:0] post_wd,
    input  logic [95:0]  vref_we,
    input  logic [767:0] vref_wd,
    input  logic [31:0]  phase_we,
    input  logic [223:0] phase_wd,
    input  logic [7:0]   offset_we,
    input  logic [55:0]  offset_wd,

    // Codes
    output logic [47:0]  count_pu,
    output logic [47:0]  count_pd,
    output logic [167:0] level_codes,       // C0, C1, C2 per lane, signed
    output logic [767:0] vref,
    output logic [223:0] phase,
    output logic [55:0]  symbol_offset,
    output logic [167:0] cm_b,              // B0, B1, B2 per lane, sign and magnitude
    output logic [167:0] cm_pb              // post branches, sinks only
);

    // -------------------------------------------------------------------------
    // Register map
    // -------------------------------------------------------------------------

    localparam logic [9:0] CTRL        = 10'h000, STATUS     = 10'h004, LANE_ENABLE = 10'h008,
                           SWING       = 10'h00c, ZQ_TARGET  = 10'h010, ZQ_PD_OFFSET = 10'h014,
                           POST_COUNT  = 10'h018, CAL_SETTLE = 10'h01c, RX_SETTLE   = 10'h020,
                           CHECK_WORDS = 10'h024, SYM_FIRST  = 10'h028, SYM_COUNT   = 10'h02c,
                           VREF_SPAN   = 10'h030, EXIT_SETTLE = 10'h034, TIMEOUT    = 10'h038,
                           BAD_ADDRESS = 10'h03c, PHASE_SPAN = 10'h040, EXIT_ROUNDS = 10'h044;

    localparam logic [6:0] L_COUNT_PU = 7'h00, L_COUNT_PD = 7'h04, L_LEVEL = 7'h08, L_POST = 7'h14,
                           L_VREF = 7'h20, L_PHASE = 7'h50, L_OFFSET = 7'h60, L_ERRORS = 7'h64,
                           L_STATUS = 7'h68;

    logic        write;
    logic        lane_space;
    logic [2:0]  lane;
    logic [6:0]  offset;
    logic        accept;
    logic        bad_write;
    logic [11:0] bad_address;
    logic [143:0] post_codes;

    logic loop_write;

    assign loop_write = (pu_we | pd_we | post_we | offset_we) != '0 || level_we != '0 ||
                        vref_we != '0 || phase_we != '0;
    assign pready     = 1'b1;
    assign write      = psel && penable && pwrite;
    assign lane_space = (paddr[11:10] == 2'b01);
    assign lane       = paddr[9:7];
    assign offset     = paddr[6:0];

    function automatic logic in_range(input logic [31:0] value, input logic [31:0] low,
                                      input logic [31:0] high);
        return value >= low && value <= high;
    endfunction

    function automatic logic signed_in_range(input logic [31:0] value, input int low, input int high);
        return $signed(value) >= low && $signed(value) <= high;
    endfunction

    function automatic logic signed [7:0] level_of(input logic [167:0] codes, input int lane_index,
                                                   input int level);
        return (level > 2) ? 8'sd0 : 8'(signed'(codes[21*lane_index + 7*level +: 7]));
    endfunction

    function automatic logic branch_fits(input logic signed [8:0] upper, input logic signed [8:0] lower);
        return (upper - lower <= 9'sd63) && (upper - lower >= -9'sd63);
    endfunction

    // -------------------------------------------------------------------------
    // Write check: the value is range-checked and a bad write changes nothing
    // -------------------------------------------------------------------------

    logic [1:0]        write_level;
    logic signed [8:0] write_value;
    logic signed [8:0] level_below;
    logic signed [8:0] level_above;

    assign write_level = 2'((offset - L_LEVEL) >> 2);
    assign write_value = $signed(pwdata[8:0]);
    assign level_below = (write_level == 2'd0) ? 9'sd0
                       : 9'(level_of(level_codes, int'(lane), int'(write_level) - 1));
    assign level_above = 9'(level_of(level_codes, int'(lane), int'(write_level) + 1));

    always_comb begin
        accept = 1'b0;
        if (paddr[1:0] != 2'b00)
            accept = 1'b0;
        else if (paddr[11:10] == 2'b00)
            case (paddr[9:0])
                CTRL:         accept = in_range(pwdata, 0, 3);
                LANE_ENABLE:  accept = in_range(pwdata, 0, 255);
                SWING:        accept = in_range(pwdata, 16, 250);
                ZQ_TARGET:    accept = in_range(pwdata, 2, 508);
                ZQ_PD_OFFSET: accept = signed_in_range(pwdata, -32, 31);
                POST_COUNT:   accept = in_range(pwdata, 0, 15);
                CAL_SETTLE:   accept = in_range(pwdata, 2, 15);
                RX_SETTLE:    accept = in_range(pwdata, 2, 15);
                CHECK_WORDS:  accept = in_range(pwdata, 1, 63);
                SYM_FIRST:    accept = in_range(pwdata, 0, 126);
                SYM_COUNT:    accept = in_range(pwdata, 1, 8);
                VREF_SPAN:    accept = in_range(pwdata, 1, 63);
                PHASE_SPAN:   accept = in_range(pwdata, 1, 63);
                EXIT_SETTLE:  accept = in_range(pwdata, 1, 65535);
                EXIT_ROUNDS:  accept = in_range(pwdata, 1, 63);
                TIMEOUT:      accept = in_range(pwdata, 1, 65535);
                default:      accept = 1'b0;
            endcase
        else if (lane_space) begin
            if (offset == L_COUNT_PU || offset == L_COUNT_PD)
                accept = in_range(pwdata, 0, 63);
            else if (offset >= L_LEVEL && offset < L_POST)
                // The branch codes beside this level must stay within 63
                accept = signed_in_range(pwdata, -63, 63) &&
                         (write_level == 0 || branch_fits(level_below, write_value)) &&
                         branch_fits(write_value, level_above);
            else if (offset >= L_POST && offset < L_VREF)
                accept = in_range(pwdata, 0, 63);
            else if (offset >= L_VREF && offset < L_PHASE)
                accept = in_range(pwdata, 0, 255);
            else if (offset >= L_PHASE && offset < L_OFFSET)
                accept = in_range(pwdata, 0, 127);
            else if (offset == L_OFFSET)
                accept = in_range(pwdata, 0, 126);
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start             <= 1'b0;
            clear             <= 1'b0;
            bad_write         <= 1'b0;
            bad_address       <= '0;
            lane_enable       <= 8'hff;
            swing_target      <= 8'd205;
            zq_target         <= 9'd170;
            zq_pd_offset      <= '0;
            post_count        <= 4'd12;
            cal_settle        <= 4'd4;
            rx_settle         <= 4'd3;
            check_words       <= 6'd4;
            symbol_first      <= 7'd46;
            symbol_candidates <= 4'd4;
            vref_span         <= 6'd16;
            phase_span        <= 6'd16;
            exit_settle       <= 16'd64;
            exit_rounds       <= 6'd8;
            timeout           <= 16'd256;
            count_pu          <= {8{6'd48}};
            count_pd          <= {8{6'd48}};
            level_codes       <= '0;
            post_codes        <= '0;
            vref              <= {96{8'd128}};
            phase             <= {32{7'd64}};
            symbol_offset     <= {8{7'd45}};
        end else begin
            start <= 1'b0;
            clear <= 1'b0;

            if (write && accept) begin
                if (!lane_space)
                    case (paddr[9:0])
                        CTRL: begin
                            start <= pwdata[0];
                            clear <= pwdata[1];
                            if (pwdata[1])
                                bad_write <= 1'b0;
                        end
                        LANE_ENABLE:  lane_enable       <= pwdata[7:0];
                        SWING:        swing_target      <= pwdata[7:0];
                        ZQ_TARGET:    zq_target         <= pwdata[8:0];
                        ZQ_PD_OFFSET: zq_pd_offset      <= pwdata[5:0];
                        POST_COUNT:   post_count        <= pwdata[3:0];
                        CAL_SETTLE:   cal_settle        <= pwdata[3:0];
                        RX_SETTLE:    rx_settle         <= pwdata[3:0];
                        CHECK_WORDS:  check_words       <= pwdata[5:0];
                        SYM_FIRST:    symbol_first      <= pwdata[6:0];
                        SYM_COUNT:    symbol_candidates <= pwdata[3:0];
                        VREF_SPAN:    vref_span         <= pwdata[5:0];
                        PHASE_SPAN:   phase_span        <= pwdata[5:0];
                        EXIT_SETTLE:  exit_settle       <= pwdata[15:0];
                        EXIT_ROUNDS:  exit_rounds       <= pwdata[5:0];
                        TIMEOUT:      timeout           <= pwdata[15:0];
                        default: ;
                    endcase
                else if (offset == L_COUNT_PU)
                    count_pu[6*lane +: 6] <= pwdata[5:0];
                else if (offset == L_COUNT_PD)
                    count_pd[6*lane +: 6] <= pwdata[5:0];
                else if (offset < L_POST)
                    level_codes[21*lane + 7*((offset - L_LEVEL) >> 2) +: 7] <= pwdata[6:0];
                else if (offset < L_VREF)
                    post_codes[18*lane + 6*((offset - L_POST) >> 2) +: 6] <= pwdata[5:0];
                else if (offset < L_PHASE)
                    vref[96*lane + 8*((offset - L_VREF) >> 2) +: 8] <= pwdata[7:0];
                else if (offset < L_OFFSET)
                    phase[28*lane + 7*((offset - L_PHASE) >> 2) +: 7] <= pwdata[6:0];
                else
                    symbol_offset[7*lane +: 7] <= pwdata[6:0];
            end else if (write) begin
                bad_write   <= 1'b1;
                bad_address <= paddr;
            end

            // Loop writes land after a write from the bus in the same cycle
            if (loop_write)
                for (int l = 0; l < 8; l++) begin
                    if (pu_we[l])
                        count_pu[6*l +: 6] <= count_wd[6*l +: 6];
                    if (pd_we[l])
                        count_pd[6*l +: 6] <= count_wd[6*l +: 6];
                    for (int k = 0; k < 3; k++)
                        if (level_we[3*l+k])
                            level_codes[21*l + 7*k +: 7] <= level_wd[21*l + 7*k +: 7];
                    if (post_we[l])
                        post_codes[18*l +: 18] <= post_wd[18*l +: 18];
                    for (int s = 0; s < 12; s++)
                        if (vref_we[12*l+s])
                            vref[96*l + 8*s +: 8] <= vref_wd[96*l + 8*s +: 8];
                    for (int p = 0; p < 4; p++)
                        if (phase_we[4*l+p])
                            phase[28*l + 7*p +: 7] <= phase_wd[28*l + 7*p +: 7];
                    if (offset_we[l])
                        symbol_offset[7*l +: 7] <= offset_wd[7*l +: 7];
                end
        end

    // -------------------------------------------------------------------------
    // Read back
    // -------------------------------------------------------------------------

    always_comb begin
        prdata = '0;
        if (psel && !pwrite && paddr[1:0] == 2'b00) begin
            if (!lane_space && paddr[11:10] == 2'b00)
                case (paddr[9:0])
                    STATUS:       prdata = {bad_write, exit_unsettled, 6'd0, lane_fail, status};
                    LANE_ENABLE:  prdata = {24'd0, lane_enable};
                    SWING:        prdata = {24'd0, swing_target};
                    ZQ_TARGET:    prdata = {23'd0, zq_target};
                    ZQ_PD_OFFSET: prdata = {{26{zq_pd_offset[5]}}, zq_pd_offset};
                    POST_COUNT:   prdata = {28'd0, post_count};
                    CAL_SETTLE:   prdata = {28'd0, cal_settle};
                    RX_SETTLE:    prdata = {28'd0, rx_settle};
                    CHECK_WORDS:  prdata = {26'd0, check_words};
                    SYM_FIRST:    prdata = {25'd0, symbol_first};
                    SYM_COUNT:    prdata = {28'd0, symbol_candidates};
                    VREF_SPAN:    prdata = {26'd0, vref_span};
                    PHASE_SPAN:   prdata = {26'd0, phase_span};
                    EXIT_SETTLE:  prdata = {16'd0, exit_settle};
                    EXIT_ROUNDS:  prdata = {26'd0, exit_rounds};
                    TIMEOUT:      prdata = {16'd0, timeout};
                    BAD_ADDRESS:  prdata = {20'd0, bad_address};
                    default:      prdata = '0;
                endcase
            else if (lane_space) begin
                if (offset == L_COUNT_PU)
                    prdata = {26'd0, count_pu[6*lane +: 6]};
                else if (offset == L_COUNT_PD)
                    prdata = {26'd0, count_pd[6*lane +: 6]};
                else if (offset >= L_LEVEL && offset < L_POST)
                    prdata = 32'(level_of(level_codes, int'(lane), int'(write_level)));
                else if (offset >= L_POST && offset < L_VREF)
                    prdata = {26'd0, post_codes[18*lane + 6*((offset - L_POST) >> 2) +: 6]};
                else if (offset >= L_VREF && offset < L_PHASE)
                    prdata = {24'd0, vref[96*lane + 8*((offset - L_VREF) >> 2) +: 8]};
                else if (offset >= L_PHASE && offset < L_OFFSET)
                    prdata = {25'd0, phase[28*lane + 7*((offset - L_PHASE) >> 2) +: 7]};
                else if (offset == L_OFFSET)
                    prdata = {25'd0, symbol_offset[7*lane +: 7]};
                else if (offset == L_ERRORS)
                    prdata = {16'd0, traffic_errors[16*lane +: 16]};
                else if (offset == L_STATUS)
                    prdata = {27'd0, lane_fail[lane], lane_frozen[4*lane +: 4]};
            end
        end
    end

    // -------------------------------------------------------------------------
    // Branch codes: B2 = C2, B1 = C1 - C2, B0 = C0 - C1; post branches sink only
    // -------------------------------------------------------------------------

    function automatic logic [6:0] sign_magnitude(input logic signed [7:0] value);
        logic signed [7:0] limited;
        limited = (value > 8'sd63) ? 8'sd63 : (value < -8'sd63) ? -8'sd63 : value;
        return (limited < 0) ? {1'b0, 6'(-limited)} : {limited != 0, limited[5:0]};
    endfunction

    function automatic logic [6:0] sink_only(input logic [5:0] upper, input logic [5:0] lower);
        return (upper > lower) ? {1'b0, upper - lower} : 7'd0;
    endfunction

    always_comb
        for (int l = 0; l < 8; l++) begin
            cm_b[21*l      +: 7] = sign_magnitude(level_of(level_codes, l, 0) - level_of(level_codes, l, 1));
            cm_b[21*l + 7  +: 7] = sign_magnitude(level_of(level_codes, l, 1) - level_of(level_codes, l, 2));
            cm_b[21*l + 14 +: 7] = sign_magnitude(level_of(level_codes, l, 2));
            if (tapen) begin
                cm_pb[21*l      +: 7] = sink_only(post_codes[18*l +: 6], post_codes[18*l + 6 +: 6]);
                cm_pb[21*l + 7  +: 7] = sink_only(post_codes[18*l + 6 +: 6], post_codes[18*l + 12 +: 6]);
                cm_pb[21*l + 14 +: 7] = {1'b0, post_codes[18*l + 12 +: 6]};
            end else
                cm_pb[21*l +: 21] = '0;
        end

endmodule
