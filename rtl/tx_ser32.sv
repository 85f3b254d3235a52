// 32 symbols a word into 8 symbols a ck312 cycle.
module tx_ser32 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [63:0] word_symbols,  // symbol i at [2i+1:2i]
    output logic [15:0] symbols        // symbol j at [2j+1:2j], j = 0 sent first
);

    logic [47:0] rest;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            symbols <= '0;
            rest    <= '0;
        end else if (load) begin
            symbols <= word_symbols[15:0];
            rest    <= word_symbols[63:16];
        end else begin
            symbols <= rest[15:0];
            rest    <= {16'd0, rest[47:16]};
        end
    end

endmodule
