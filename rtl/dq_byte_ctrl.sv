// -----------------------------------------------------------------------------
// dq_byte_ctrl.sv  byte controller: training, refresh and serialiser
// -----------------------------------------------------------------------------

module dq_byte_ctrl (
    input  logic         clk_word,
    input  logic         clk_ser,
    input  logic         rst_n,

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [11:0]  paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,

    input  logic         refresh_window,
    input  logic         idle_req,

    output logic [63:0]  tx_m,
    output logic [63:0]  tx_l,
    input  logic [383:0] rx_therm,
    input  logic [7:0]   cal_cmp,

    output logic [47:0]  count_pu,
    output logic [47:0]  count_pd,
    output logic [31:0]  post_count,
    output logic [7:0]   tapen,
    output logic [167:0] cm_b,
    output logic [167:0] cm_pb,
    output logic [7:0]   cm_en,
    output logic [767:0] vref,
    output logic [223:0] phase,
    output logic [63:0]  cal_dac,
    output logic [15:0]  cal_sel,
    output logic [7:0]   cal_swap,
    output logic [7:0]   cal_clk,

    output logic         cal_fail,
    output logic         train_done
);

    // -------------------------------------------------------------------------
    // Reset release in each clock domain
    // -------------------------------------------------------------------------

    logic [1:0] word_sync;
    logic [1:0] ser_sync;
    logic       rst_word_n;
    logic       rst_ser_n;

    always_ff @(posedge clk_word or negedge rst_n)
        if (!rst_n)
            word_sync <= '0;
        else
            word_sync <= {word_sync[0], 1'b1};

    always_ff @(posedge clk_ser or negedge rst_n)
        if (!rst_n)
            ser_sync <= '0;
        else
            ser_sync <= {ser_sync[0], 1'b1};

    assign rst_word_n = word_sync[1];
    assign rst_ser_n  = ser_sync[1];

    // -------------------------------------------------------------------------
    // Registers and sequencer
    // -------------------------------------------------------------------------

    logic         start, clear;
    logic [7:0]   lane_enable;
    logic [7:0]   swing_target;
    logic [8:0]   zq_target;
    logic [5:0]   zq_pd_offset;
    logic [3:0]   post_share;
    logic [3:0]   cal_settle;
    logic [3:0]   rx_settle;
    logic [5:0]   check_words;
    logic [6:0]   symbol_first;
    logic [3:0]   symbol_candidates;
    logic [5:0]   vref_span;
    logic [5:0]   phase_span;
    logic [15:0]  exit_settle;
    logic [5:0]   exit_rounds;
    logic [15:0]  timeout;

    logic [7:0]   pu_we, pd_we, post_we, offset_we;
    logic [47:0]  count_wd;
    logic [23:0]  level_we;
    logic [167:0] level_wd;
    logic [143:0] post_wd;
    logic [95:0]  vref_we;
    logic [767:0] vref_wd;
    logic [31:0]  phase_we;
    logic [223:0] phase_wd;
    logic [55:0]  offset_wd;

    logic [167:0] level_codes;
    logic [55:0]  symbol_offset_code;
    logic [15:0]  status;
    logic [7:0]   lane_fail;
    logic [31:0]  lane_frozen;
    logic [127:0] traffic_errors;

    logic [7:0] zq_start, level_start, offset_start, symbol_start, phase_start, vref_start, check_start;
    logic [1:0] zq_mode, level_mode, phase_mode;
    logic [7:0] zq_done, level_done, offset_done, symbol_done, phase_done, vref_done, check_done;
    logic [7:0] zq_fail, level_fail, offset_fail, symbol_fail, phase_fail, vref_fail, check_fail;
    logic [7:0] phase_centred, vref_centred, vref_moved;
    logic       vref_track, repeat_round;
    logic       lane_tapen, lane_cm_en, traffic, long_checks, period_checks, exit_unsettled;

    regs registers (
        .clk               (clk_word),
        .rst_n             (rst_word_n),
        .psel              (psel),
        .penable           (penable),
        .pwrite            (pwrite),
        .paddr             (paddr),
        .pwdata            (pwdata),
        .prdata            (prdata),
        .pready            (pready),
        .status            (status),
        .exit_unsettled    (exit_unsettled),
        .lane_fail         (lane_fail),
        .lane_frozen       (lane_frozen),
        .traffic_errors    (traffic_errors),
        .tapen             (lane_tapen),
        .start             (start),
        .clear             (clear),
        .lane_enable       (lane_enable),
        .swing_target      (swing_target),
        .zq_target         (zq_target),
        .zq_pd_offset      (zq_pd_offset),
        .post_count        (post_share),
        .cal_settle        (cal_settle),
        .rx_settle         (rx_settle),
        .check_words       (check_words),
        .symbol_first      (symbol_first),
        .symbol_candidates (symbol_candidates),
        .vref_span         (vref_span),
        .phase_span        (phase_span),
        .exit_settle       (exit_settle),
        .exit_rounds       (exit_rounds),
        .timeout           (timeout),
        .pu_we             (pu_we),
        .pd_we             (pd_we),
        .count_wd          (count_wd),
        .level_we          (level_we),
        .level_wd          (level_wd),
        .post_we           (post_we),
        .post_wd           (post_wd),
        .vref_we           (vref_we),
        .vref_wd           (vref_wd),
        .phase_we          (phase_we),
        .phase_wd          (phase_wd),
        .offset_we         (offset_we),
        .offset_wd         (offset_wd),
        .count_pu          (count_pu),
        .count_pd          (count_pd),
        .level_codes       (level_codes),
        .vref              (vref),
        .phase             (phase),
        .symbol_offset     (symbol_offset_code),
        .cm_b              (cm_b),
        .cm_pb             (cm_pb)
    );

    train_seq sequencer (
        .clk            (clk_word),
        .rst_n          (rst_word_n),
        .start          (start),
        .refresh_window (refresh_window),
        .idle_req       (idle_req),
        .lane_enable    (lane_enable),
        .timeout        (timeout),
        .exit_settle    (exit_settle),
        .exit_rounds    (exit_rounds),
        .zq_done        (zq_done),     .zq_fail     (zq_fail),
        .level_done     (level_done),  .level_fail  (level_fail),
        .offset_done    (offset_done), .offset_fail (offset_fail),
        .symbol_done    (symbol_done), .symbol_fail (symbol_fail),
        .phase_done     (phase_done),  .phase_fail  (phase_fail),
        .vref_done      (vref_done),   .vref_fail   (vref_fail),
        .check_done     (check_done),  .check_fail  (check_fail),
        .phase_centred  (phase_centred),
        .vref_centred   (vref_centred),
        .vref_moved     (vref_moved),
        .zq_start       (zq_start),
        .zq_mode        (zq_mode),
        .level_start    (level_start),
        .level_mode     (level_mode),
        .offset_start   (offset_start),
        .symbol_start   (symbol_start),
        .phase_start    (phase_start),
        .phase_mode     (phase_mode),
        .vref_start     (vref_start),
        .vref_track     (vref_track),
        .repeat_round   (repeat_round),
        .check_start    (check_start),
        .tapen          (lane_tapen),
        .cm_en          (lane_cm_en),
        .traffic        (traffic),
        .long_checks    (long_checks),
        .period_checks  (period_checks),
        .train_done     (train_done),
        .cal_fail       (cal_fail),
        .exit_unsettled (exit_unsettled),
        .lane_fail      (lane_fail),
        .status         (status)
    );

    // -------------------------------------------------------------------------
    // Transmit PRBS, shared by the lanes
    // -------------------------------------------------------------------------

    logic [31:0] prbs_bits;
    logic [15:0] prbs_m;
    logic [15:0] prbs_l;

    prbs_gen transmit_prbs (
        .clk     (clk_word),
        .rst_n   (rst_word_n),
        .advance (2'd1),
        .bits    (prbs_bits)
    );

    for (genvar j = 0; j < 16; j++) begin : planes
        assign prbs_m[j] = prbs_bits[2*j];
        assign prbs_l[j] = prbs_bits[2*j] ^ prbs_bits[2*j+1];
    end

    logic cal_clock;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n)
            cal_clock <= 1'b0;
        else
            cal_clock <= ~cal_clock;

    assign tapen      = {8{lane_tapen}};
    assign cm_en      = {8{lane_cm_en}};
    assign post_count = {8{post_share}};
    assign cal_clk    = {8{cal_clock}};

    // -------------------------------------------------------------------------
    // Lanes
    // -------------------------------------------------------------------------

    for (genvar l = 0; l < 8; l++) begin : lane

        logic        cmp_sampled;
        logic        read_start, read_done;
        logic [8:0]  reading;
        logic        zq_read, level_read;
        logic [1:0]  zq_sel;
        logic        level_hold, offset_hold;
        logic [1:0]  level_symbol, offset_symbol;
        logic [1:0]  zq_frozen;
        logic        level_frozen;
        logic        vref_frozen;
        logic [26:0] level_readings;

        logic        offset_meas, phase_meas, vref_meas;
        logic        meas_start, meas_done, lag_ok, final_check;
        logic [95:0] counts;

        logic        sweep_start;
        logic [3:0]  found;
        logic [27:0] edge_low, edge_high;
        logic [3:0]  search_phase_we, symbol_phase_we;
        logic [27:0] search_phase_wd, symbol_phase_wd;
        logic [11:0] offset_vref_we, centre_vref_we;
        logic [95:0] offset_vref_wd, centre_vref_wd;

        always_ff @(posedge clk_word or negedge rst_word_n)
            if (!rst_word_n)
                cmp_sampled <= 1'b0;
            else
                cmp_sampled <= cal_cmp[l];

        // Cal path, shared by the ZQ and level loops
        assign read_start = zq_read | level_read;

        always_ff @(posedge clk_word or negedge rst_word_n)
            if (!rst_word_n)
                cal_sel[2*l +: 2] <= 2'd0;
            else if (zq_read)
                cal_sel[2*l +: 2] <= zq_sel;
            else if (level_read)
                cal_sel[2*l +: 2] <= 2'd0;

        cal_reading cal (
            .clk      (clk_word),
            .rst_n    (rst_word_n),
            .start    (read_start),
            .settle   (cal_settle),
            .cal_cmp  (cmp_sampled),
            .cal_dac  (cal_dac[8*l +: 8]),
            .cal_swap (cal_swap[l]),
            .done     (read_done),
            .reading  (reading)
        );

        zq_loop zq (
            .clk        (clk_word),
            .rst_n      (rst_word_n),
            .start      (zq_start[l]),
            .mode       (zq_mode),
            .target_pu  (zq_target),
            .pd_offset  (zq_pd_offset),
            .count_pu   (count_pu[6*l +: 6]),
            .count_pd   (count_pd[6*l +: 6]),
            .read_start (zq_read),
            .read_sel   (zq_sel),
            .read_done  (read_done),
            .reading    (reading),
            .pu_we      (pu_we[l]),
            .pd_we      (pd_we[l]),
            .count_wd   (count_wd[6*l +: 6]),
            .done       (zq_done[l]),
            .fail       (zq_fail[l]),
            .frozen     (zq_frozen)
        );

        level_loop levels (
            .clk          (clk_word),
            .rst_n        (rst_word_n),
            .start        (level_start[l]),
            .mode         (level_mode),
            .swing_target (swing_target),
            .post_count   (post_share),
            .count_pd     (count_pd[6*l +: 6]),
            .level_codes  (level_codes[21*l +: 21]),
            .read_start   (level_read),
            .read_done    (read_done),
            .reading      (reading),
            .hold         (level_hold),
            .hold_symbol  (level_symbol),
            .level_we     (level_we[3*l +: 3]),
            .level_wd     (level_wd[21*l +: 21]),
            .post_we      (post_we[l]),
            .post_wd      (post_wd[18*l +: 18]),
            .done         (level_done[l]),
            .fail         (level_fail[l]),
            .frozen       (level_frozen),
            .readings     (level_readings)
        );

        assign lane_frozen[4*l +: 4] = {vref_frozen, level_frozen, zq_frozen[1], zq_frozen[0]};

        // Receive checks
        assign meas_start = offset_meas | phase_meas | vref_meas | check_start[l];

        always_ff @(posedge clk_word or negedge rst_word_n)
            if (!rst_word_n)
                final_check <= 1'b0;
            else if (check_start[l])
                final_check <= 1'b1;
            else if (meas_done)
                final_check <= 1'b0;

        prbs_check receive_check (
            .clk            (clk_word),
            .rst_n          (rst_word_n),
            .rx_therm       (rx_therm[48*l +: 48]),
            .lag_target     (symbol_offset_code[7*l +: 7]),
            .expect_zero    (offset_hold),
            .start          (meas_start),
            .long_window    (check_start[l] | final_check | long_checks),
            .period_window  (period_checks),
            .settle_words   (rx_settle),
            .window_words   (check_words),
            .traffic_enable (traffic),
            .traffic_clear  (clear | start),
            .counts         (counts),
            .done           (meas_done),
            .lag_ok         (lag_ok),
            .traffic_errors (traffic_errors[16*l +: 16])
        );

        assign check_done[l] = meas_done && final_check;
        assign check_fail[l] = meas_done && final_check && (counts != '0);

        offset_search offsets (
            .clk          (clk_word),
            .rst_n        (rst_word_n),
            .start        (offset_start[l]),
            .window_words (check_words),
            .meas_start   (offset_meas),
            .meas_done    (meas_done),
            .counts       (counts),
            .hold         (offset_hold),
            .hold_symbol  (offset_symbol),
            .vref_we      (offset_vref_we),
            .vref_wd      (offset_vref_wd),
            .done         (offset_done[l]),
            .fail         (offset_fail[l])
        );

        phase_search phases (
            .clk         (clk_word),
            .rst_n       (rst_word_n),
            .start       (phase_start[l] | sweep_start),
            .mode        (sweep_start ? 2'd0 : phase_mode),
            .coarse      (sweep_start),
            .span        (phase_span),
            .phase_codes (phase[28*l +: 28]),
            .meas_start  (phase_meas),
            .meas_done   (meas_done),
            .counts      (counts),
            .phase_we    (search_phase_we),
            .phase_wd    (search_phase_wd),
            .edge_low    (edge_low),
            .edge_high   (edge_high),
            .found       (found),
            .centred     (phase_centred[l]),
            .done        (phase_done[l]),
            .fail        (phase_fail[l])
        );

        symbol_offset symbols (
            .clk         (clk_word),
            .rst_n       (rst_word_n),
            .start       (symbol_start[l]),
            .first       (symbol_first),
            .candidates  (symbol_candidates),
            .lag_ok      (lag_ok),
            .offset_we   (offset_we[l]),
            .offset_wd   (offset_wd[7*l +: 7]),
            .sweep_start (sweep_start),
            .sweep_done  (phase_done[l]),
            .found       (found),
            .edge_low    (edge_low),
            .edge_high   (edge_high),
            .phase_we    (symbol_phase_we),
            .phase_wd    (symbol_phase_wd),
            .done        (symbol_done[l]),
            .fail        (symbol_fail[l])
        );

        vref_search references (
            .clk        (clk_word),
            .rst_n      (rst_word_n),
            .start      (vref_start[l]),
            .track      (vref_track),
            .repeat_round (repeat_round),
            .span       (vref_span),
            .vref_codes (vref[96*l +: 96]),
            .meas_start (vref_meas),
            .meas_done  (meas_done),
            .counts     (counts),
            .vref_we    (centre_vref_we),
            .vref_wd    (centre_vref_wd),
            .centred    (vref_centred[l]),
            .moved      (vref_moved[l]),
            .frozen     (vref_frozen),
            .done       (vref_done[l]),
            .fail       (vref_fail[l])
        );

        assign vref_we[12*l +: 12]   = offset_vref_we | centre_vref_we;
        assign vref_wd[96*l +: 96]   = (offset_vref_we != '0) ? offset_vref_wd : centre_vref_wd;
        assign phase_we[4*l +: 4]    = search_phase_we | symbol_phase_we;
        assign phase_wd[28*l +: 28]  = (symbol_phase_we != '0) ? symbol_phase_wd : search_phase_wd;

        // Held symbols for the level and offset steps, PRBS otherwise
        logic [15:0] word_m, word_l;
        logic        held;
        logic [1:0]  held_symbol;

        assign held        = level_hold | offset_hold;
        assign held_symbol = level_hold ? level_symbol : offset_symbol;
        assign word_m      = held ? {16{held_symbol[1]}} : prbs_m;
        assign word_l      = held ? {16{held_symbol[0]}} : prbs_l;

        ser_gearbox gearbox (
            .clk_word   (clk_word),
            .clk_ser    (clk_ser),
            .rst_word_n (rst_word_n),
            .rst_ser_n  (rst_ser_n),
            .word_m     (word_m),
            .word_l     (word_l),
            .tx_m       (tx_m[8*l +: 8]),
            .tx_l       (tx_l[8*l +: 8])
        );
    end

endmodule
