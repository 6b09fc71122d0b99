// -----------------------------------------------------------------------------
// tb_dq_byte_ctrl.sv  clocks and lane taps for the cocotb bench
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_dq_byte_ctrl;

    localparam int STATIC_BITS = 195;

    // -------------------------------------------------------------------------
    // Clocks: clk_ser and clk_word rise together, bench_tick sits between edges
    // -------------------------------------------------------------------------

    logic clk_word   = 1'b0;
    logic clk_ser    = 1'b0;
    logic bench_tick = 1'b0;

    always #250 clk_ser = ~clk_ser;

    initial begin
        #250;
        forever begin
            clk_word = 1'b1;
            #500 clk_word = 1'b0;
            #500;
        end
    end

    initial begin
        #1000;
        forever begin
            bench_tick = 1'b1;
            #500 bench_tick = 1'b0;
            #500;
        end
    end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    logic         rst_n          = 1'b0;
    logic         psel           = 1'b0;
    logic         penable        = 1'b0;
    logic         pwrite         = 1'b0;
    logic [11:0]  paddr          = '0;
    logic [31:0]  pwdata         = '0;
    logic         refresh_window = 1'b0;
    logic         idle_req       = 1'b0;
    logic [383:0] rx_therm       = '0;
    logic [7:0]   cal_cmp        = '0;

    logic [31:0]  prdata;
    logic         pready;
    logic [63:0]  tx_m, tx_l;
    logic [47:0]  count_pu, count_pd;
    logic [31:0]  post_count;
    logic [7:0]   tapen, cm_en, cal_swap, cal_clk;
    logic [167:0] cm_b, cm_pb;
    logic [767:0] vref;
    logic [223:0] phase;
    logic [63:0]  cal_dac;
    logic [15:0]  cal_sel;
    logic         cal_fail, train_done;

    dq_byte_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Lane taps: static ports packed per lane, sent words rebuilt from beats
    // -------------------------------------------------------------------------

    logic [8*STATIC_BITS-1:0] lanes_static;
    logic [255:0]             sent_words;     // m then l, 16 bits each, per lane
    logic [127:0]             first_beat;
    logic                     mid_word = 1'b0;

    for (genvar l = 0; l < 8; l++) begin : tap
        assign lanes_static[STATIC_BITS*l +: STATIC_BITS] = {
            cal_swap[l], cal_sel[2*l +: 2], cal_dac[8*l +: 8], phase[28*l +: 28],
            vref[96*l +: 96], cm_en[l], cm_pb[21*l +: 21], cm_b[21*l +: 21], tapen[l],
            post_count[4*l +: 4], count_pd[6*l +: 6], count_pu[6*l +: 6]};
    end

    always @(posedge clk_ser) begin
        mid_word <= ~mid_word;
        for (int l = 0; l < 8; l++)
            if (!mid_word) begin
                first_beat[16*l +: 8]     <= tx_m[8*l +: 8];
                first_beat[16*l + 8 +: 8] <= tx_l[8*l +: 8];
            end else begin
                sent_words[32*l      +: 16] <= {tx_m[8*l +: 8], first_beat[16*l +: 8]};
                sent_words[32*l + 16 +: 16] <= {tx_l[8*l +: 8], first_beat[16*l + 8 +: 8]};
            end
    end

    initial begin
        first_beat = '0;
        sent_words = '0;
    end

endmodule
