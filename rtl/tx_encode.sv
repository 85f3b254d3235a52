// DAC codes to the slice words d[55:0], registered on ck312.
module tx_encode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [47:0] codes,         // code j at [6j+5:6j]
    output logic [55:0] d              // d[8s+j] is slice s (B0 B1 B2 B3 T0 T1 T2) for symbol j
);

    logic [55:0] slices;

    always_comb begin
        for (int j = 0; j < 8; j++) begin
            for (int s = 0; s < 4; s++)
                slices[8*s + j] = codes[6*j + s];
            for (int t = 0; t < 3; t++)
                slices[8*(4 + t) + j] = (codes[6*j + 4 +: 2] > t);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            d <= '0;
        else
            d <= slices;
    end

endmodule
