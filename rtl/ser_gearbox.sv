// -----------------------------------------------------------------------------
// ser_gearbox.sv  16-symbol word to two 8-symbol beats
// -----------------------------------------------------------------------------

module ser_gearbox (
    input  logic        clk_word,
    input  logic        clk_ser,
    input  logic        rst_word_n,
    input  logic        rst_ser_n,
    input  logic [15:0] word_m,
    input  logic [15:0] word_l,
    output logic [7:0]  tx_m,
    output logic [7:0]  tx_l
);

    logic [15:0] held_m;
    logic [15:0] held_l;
    logic        word_toggle;
    logic        toggle_seen;

    always_ff @(posedge clk_word or negedge rst_word_n)
        if (!rst_word_n) begin
            held_m      <= '0;
            held_l      <= '0;
            word_toggle <= 1'b0;
        end else begin
            held_m      <= word_m;
            held_l      <= word_l;
            word_toggle <= ~word_toggle;
        end

    // clk_ser rises with clk_word, so a changed toggle marks the first beat
    always_ff @(posedge clk_ser or negedge rst_ser_n)
        if (!rst_ser_n) begin
            toggle_seen <= 1'b0;
            tx_m        <= '0;
            tx_l        <= '0;
        end else begin
            toggle_seen <= word_toggle;
            if (word_toggle != toggle_seen) begin
                tx_m <= held_m[7:0];
                tx_l <= held_l[7:0];
            end else begin
                tx_m <= held_m[15:8];
                tx_l <= held_l[15:8];
            end
        end

endmodule
