// -----------------------------------------------------------------------------
// prbs_gen.sv  PRBS7 word generator, 16 symbols a word
// -----------------------------------------------------------------------------

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  advance,      // 0: 30 bits, 1: 32 bits, 2: 34 bits
    output logic [31:0] bits
);

    logic [6:0] state;
    logic [6:0] next_state;

    // x^7 + x^6 + 1, newest bit in state[0], bits[0] sent first
    logic [40:0] chain;

    assign chain[6:0] = state;
    for (genvar i = 0; i < 34; i++) begin : step
        assign chain[i+7] = chain[i+1] ^ chain[i];
    end

    assign bits       = chain[38:7];
    assign next_state = (advance == 2'd0) ? chain[36:30] :
                        (advance == 2'd2) ? chain[40:34] : chain[38:32];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 7'h7f;
        else
            state <= next_state;

endmodule
