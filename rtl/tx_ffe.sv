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
    // Eight cycles an entry. A term's level and tap magnitude are registered, the 7 x 6 multiply is
    // split into two registered 7 x 3 halves that one add joins, the three products are gathered
    // in carry-save form one a cycle, and one add resolves the sum before the table is written, so
    // no multiply or add shares a cycle with a select. A negative tap works on the complement code
    // so that no sum goes below zero.
    logic [5:0]  entry;
    logic [2:0]  term;
    logic [12:0] save_sum, save_carry;
    logic [12:0] sum;
    logic [12:0] product;
    logic [9:0]  product_low, product_high;
    logic [5:0]  level;
    logic [6:0]  magnitude;
    logic        negative;
    logic [5:0]  operand_held;
    logic [6:0]  magnitude_held;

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
    end

    // Term k is selected at term k, split at k + 1, joined at k + 2 and gathered at k + 3. The sum
    // starts from the rounding half at term 2 and is resolved at term 6.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            entry          <= '0;
            term           <= '0;
            save_sum       <= '0;
            save_carry     <= '0;
            sum            <= '0;
            product        <= '0;
            product_low    <= '0;
            product_high   <= '0;
            operand_held   <= '0;
            magnitude_held <= '0;
            for (int i = 0; i < 64; i++)
                table_codes[i] <= '0;
        end else if (build) begin
            busy  <= 1'b1;
            entry <= '0;
            term  <= '0;
        end else if (busy) begin
            operand_held   <= negative ? ~level : level;
            magnitude_held <= magnitude;
            product_low    <= 10'(magnitude_held * operand_held[2:0]);
            product_high   <= 10'(magnitude_held * operand_held[5:3]);
            product        <= 13'(product_low) + {product_high, 3'd0};
            term           <= term + 3'd1;
            case (term)
                3'd2: begin
                    save_sum   <= 13'd32;
                    save_carry <= '0;
                end
                3'd3, 3'd4, 3'd5: begin
                    save_sum   <= save_sum ^ save_carry ^ product;
                    save_carry <= {(save_sum[11:0] & save_carry[11:0]) | (save_sum[11:0] & product[11:0])
                                   | (save_carry[11:0] & product[11:0]), 1'b0};
                end
                3'd6: sum <= save_sum + save_carry;
                3'd7: begin
                    table_codes[entry] <= sum[11:6];
                    term  <= '0;
                    entry <= entry + 6'd1;
                    if (entry == 6'd63)
                        busy <= 1'b0;
                end
                default: ;
            endcase
        end
    end

endmodule
