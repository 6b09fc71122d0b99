// -----------------------------------------------------------------------------
// prbs_gen.sv  PRBS7 word generator, 16 symbols a word
// -----------------------------------------------------------------------------

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  advance,      // 0: 30 bits, 1: 32 bits, 2: 34 bits
    output logic [31:0] bits
);

    // x^7 + x^6 + 1 with the newest bit in state[0] and bits[0] sent first.
    // Every bit of the word and of the next state is the parity of the state
    // under a fixed mask (7 bits a mask, bit 0 of the table first), which
    // keeps the word a single step of logic.
    localparam logic [223:0] WORD_MASKS = 224'hb9e59e61a69a68228a249a79c79e79e18e20a28a28a1841861861860;
    localparam logic [48:0]  NEXT_30    = 49'h0474343437333;
    localparam logic [48:0]  NEXT_32    = 49'h0d0d0dcccfcdc;
    localparam logic [48:0]  NEXT_34    = 49'h037333f371717;

    logic [6:0] state;
    logic [6:0] next_state;
    logic [48:0] next_masks;

    assign next_masks = (advance == 2'd0) ? NEXT_30 : (advance == 2'd2) ? NEXT_34 : NEXT_32;

    for (genvar i = 0; i < 32; i++) begin : word_bit
        assign bits[i] = ^(state & WORD_MASKS[7*i +: 7]);
    end

    for (genvar j = 0; j < 7; j++) begin : state_bit
        assign next_state[j] = ^(state & next_masks[7*j +: 7]);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 7'h7f;
        else
            state <= next_state;

endmodule
