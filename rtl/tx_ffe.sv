// Three-tap FFE as a 64-entry look-up table, eight look-ups a ck312 cycle.
module tx_ffe (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              build,        // pulse: rebuild the table
    input  logic signed [6:0] tap_pre,      // taps in 1/64, |pre| + main + |post| = 64
    input  logic        [6:0] tap_main,
    input  logic signed [6:0] tap_post,
    input  logic        [23:0] levels,      // level code k at [6k+5:6k]
    input  logic        [15:0] symbols,     // symbol j at [2j+1:2j]
    output logic        [47:0] codes,       // code j at [6j+5:6j]
    output logic               busy
);

    logic [5:0]  table_codes [64];
    logic [1:0]  history [2];           // last two symbols of the previous cycle

    // LOOK-UP
    logic [19:0] stream;                // a[m-2] .. a[m+7], two old symbols below the new ones
    logic [47:0] index;                 // {a[m], a[m-1], a[m-2]} for each of the eight

    assign stream = {symbols, history[1], history[0]};

    always_comb
        for (int j = 0; j < 8; j++)
            index[6*j +: 6] = {stream[2*j + 4 +: 2], stream[2*j + 2 +: 2], stream[2*j +: 2]};

    // a[m] is the current symbol, so the pre-cursor needs no look-ahead and the main tap is one symbol late.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            codes      <= '0;
            history[0] <= '0;
            history[1] <= '0;
        end else begin
            for (int j = 0; j < 8; j++)
                codes[6*j +: 6] <= table_codes[index[6*j +: 6]];
            history[0] <= symbols[13:12];
            history[1] <= symbols[15:14];
        end
    end

    // TABLE BUILDER
    // Five cycles an entry: the three tap products are registered before they are added, which
    // keeps the multiplier and the adder in separate cycles. A negative tap works on the complement
    // code so that no sum goes below zero.
    logic [5:0]  entry;
    logic [2:0]  term;
    logic [12:0] sum;
    logic [12:0] product;
    logic [5:0]  level;
    logic [6:0]  magnitude;
    logic        negative;
    logic [5:0]  operand;

    always_comb begin
        case (term)
            3'd0: begin
                negative  = tap_pre[6];
                magnitude = negative ? 7'(-tap_pre) : tap_pre;
                level     = levels[6*entry[5:4] +: 6];
            end
            3'd1: begin
                negative  = 1'b0;
                magnitude = tap_main;
                level     = levels[6*entry[3:2] +: 6];
            end
            default: begin
                negative  = tap_post[6];
                magnitude = negative ? 7'(-tap_post) : tap_post;
                level     = levels[6*entry[1:0] +: 6];
            end
        endcase
        operand = negative ? 6'd63 - level : level;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy    <= 1'b0;
            entry   <= '0;
            term    <= '0;
            sum     <= '0;
            product <= '0;
            for (int i = 0; i < 64; i++)
                table_codes[i] <= '0;
        end else if (build) begin
            busy  <= 1'b1;
            entry <= '0;
            term  <= '0;
        end else if (busy) begin
            product <= 13'(magnitude * operand);
            case (term)
                3'd0: term <= 3'd1;
                3'd1: begin sum <= 13'd32 + product; term <= 3'd2; end
                3'd2: begin sum <= sum + product;    term <= 3'd3; end
                3'd3: begin sum <= sum + product;    term <= 3'd4; end
                default: begin
                    table_codes[entry] <= sum[11:6];
                    term  <= '0;
                    entry <= entry + 6'd1;
                    if (entry == 6'd63)
                        busy <= 1'b0;
                end
            endcase
        end
    end

endmodule
