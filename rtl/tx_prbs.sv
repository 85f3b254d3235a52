// PRBS7 and PRBS15 words, or the host word, Gray mapped to 32 symbols.
module tx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,          // one ck312 cycle in four, when tx_ser32 loads
    input  logic [1:0]  mode,          // 0 host, 1 PRBS7, 2 PRBS15
    input  logic [63:0] host_word,
    output logic [63:0] symbols        // symbol i at [2i+1:2i], i = 0 sent first
);

    localparam logic [14:0] SEED = 15'h7FFF;

    logic [14:0] state;
    logic [14:0] state_next;
    logic [1:0]  mode_seen;
    logic [63:0] bits;
    logic [63:0] word;

    // 64 LFSR STEPS
    // The first bit generated is bit 63, so the word reads like the model's sequence.
    always_comb begin
        logic feedback;
        state_next = state;
        bits = '0;
        for (int n = 0; n < 64; n++) begin
            if (mode == 2'd2)
                feedback = state_next[14] ^ state_next[13];
            else
                feedback = state_next[6] ^ state_next[5];
            bits[63 - n] = feedback;
            state_next = {state_next[13:0], feedback};
        end
    end

    // GRAY MAP
    assign word = (mode == 2'd0) ? host_word : bits;

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            symbols[2*i + 1] = word[63 - 2*i];
            symbols[2*i]     = word[63 - 2*i] ^ word[62 - 2*i];
        end
    end

    // STATE
    // A mode change reseeds before the next word, so a new sequence always starts at the seed.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SEED;
            mode_seen <= 2'd1;
        end else if (mode != mode_seen) begin
            state     <= SEED;
            mode_seen <= mode;
        end else if (load && mode != 2'd0) begin
            state <= state_next;
        end
    end

endmodule
