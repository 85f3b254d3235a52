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
    logic        long_sequence;     // mode 2, registered before the wide muxes
    logic        host_selected;     // mode 0
    logic [63:0] bits;
    logic [63:0] word;

    // 64 LFSR STEPS
    // Each output bit and each bit of the next state is a parity of state bits. The steps are run
    // on constant masks, so the mode picks between two shallow parity sets once and not at every
    // step. The first bit generated is bit 63, so the word reads like the model's sequence.
    logic [14:0] bit_mask_7 [64];
    logic [14:0] bit_mask_15 [64];
    logic [14:0] next_mask_7 [15];
    logic [14:0] next_mask_15 [15];

    always_comb begin
        logic [14:0] track_7 [15];
        logic [14:0] track_15 [15];
        logic [14:0] feedback_7, feedback_15;
        for (int i = 0; i < 15; i++) begin
            track_7[i]  = 15'(1) << i;
            track_15[i] = 15'(1) << i;
        end
        for (int n = 0; n < 64; n++) begin
            feedback_7  = track_7[6] ^ track_7[5];
            feedback_15 = track_15[14] ^ track_15[13];
            bit_mask_7[63 - n]  = feedback_7;
            bit_mask_15[63 - n] = feedback_15;
            for (int i = 14; i > 0; i--) begin
                track_7[i]  = track_7[i - 1];
                track_15[i] = track_15[i - 1];
            end
            track_7[0]  = feedback_7;
            track_15[0] = feedback_15;
        end
        for (int i = 0; i < 15; i++) begin
            next_mask_7[i]  = track_7[i];
            next_mask_15[i] = track_15[i];
        end
    end

    always_comb begin
        for (int n = 0; n < 64; n++)
            bits[n] = long_sequence ? ^(state & bit_mask_15[n]) : ^(state & bit_mask_7[n]);
        for (int i = 0; i < 15; i++)
            state_next[i] = long_sequence ? ^(state & next_mask_15[i]) : ^(state & next_mask_7[i]);
    end

    // GRAY MAP
    assign word = host_selected ? host_word : bits;

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            symbols[2*i + 1] = word[63 - 2*i];
            symbols[2*i]     = word[63 - 2*i] ^ word[62 - 2*i];
        end
    end

    // STATE
    // A mode change reseeds before the next word, so a new sequence always starts at the seed.
    // The mode decodes follow on the same edge as mode_seen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SEED;
            mode_seen     <= 2'd1;
            long_sequence <= 1'b0;
            host_selected <= 1'b0;
        end else begin
            long_sequence <= (mode == 2'd2);
            host_selected <= (mode == 2'd0);
            if (mode != mode_seen) begin
                state     <= SEED;
                mode_seen <= mode;
            end else if (load && !host_selected) begin
                state <= state_next;
            end
        end
    end

endmodule
