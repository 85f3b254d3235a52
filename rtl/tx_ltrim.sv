// Level trim on the differential pad levels, read against the ladder with the DAC held at one code.
module tx_ltrim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        abort,
    input  logic        start,          // pulse
    input  logic        cmp_out,
    output logic [5:0]  hold_code,
    output logic [1:0]  cal_sel,
    output logic [7:0]  tap_sel,
    output logic        cmp_clk,
    output logic        cmp_swap,
    output logic        busy,
    output logic        pads_up,        // past the wait for the pads
    output logic        done,           // pulse
    output logic [23:0] levels_found,   // level code k at [6k+5:6k]
    output logic        unfit,
    output logic        stuck
);

    // UNITS
    // A pad reading is in half taps (1/16 pad LSB), a differential level M in 1/32 LSB and a level
    // error E = 3 M(inner) - ... in 1/96 LSB. One reading is off by less than one half tap, so E is
    // off by less than 12. 0.52 LSB is 49.92, so an error plus 12 of 50 or more is over the limit.
    localparam int ERROR = 12;
    localparam int LIMIT = 50;
    localparam int PERIOD = 20;         // cycles from one strobe to the next, as in tx_sweep

    // HOLD SETTLE
    // The pads settle into the channel's slow low-frequency tail for about 1.6 us after a step
    // of the held code across the DAC, so the first strobe waits about twice that.
    localparam logic [10:0] HOLD_SETTLE = 11'd1024;
    localparam int LEVELS = 11;

    localparam logic [1:0] SELECT_PADP = 2'd2;
    localparam logic [1:0] SELECT_PADN = 2'd3;
    localparam logic [5:0] TAP_HALF = 6'd63;

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] WAIT_UP = 4'd1;
    localparam logic [3:0] HOLD = 4'd2;
    localparam logic [3:0] READ_P = 4'd3;
    localparam logic [3:0] READ_N = 4'd4;
    localparam logic [3:0] STORE = 4'd5;
    localparam logic [3:0] SEARCH = 4'd6;
    localparam logic [3:0] CLOSE = 4'd7;
    localparam logic [3:0] DECIDE = 4'd8;

    // LEVEL LIST
    // The four nominal codes first, then the candidates around the inner targets and the top codes.
    function automatic logic [5:0] level_code(input logic [3:0] i);
        case (i)
            4'd0: level_code = 6'd0;    4'd1: level_code = 6'd21;
            4'd2: level_code = 6'd42;   4'd3: level_code = 6'd63;
            4'd4: level_code = 6'd20;   4'd5: level_code = 6'd22;
            4'd6: level_code = 6'd40;   4'd7: level_code = 6'd41;
            4'd8: level_code = 6'd43;   4'd9: level_code = 6'd61;
            default: level_code = 6'd62;
        endcase
    endfunction

    function automatic logic [1:0] level_group(input logic [5:0] code);
        if (code < 6'd11)      level_group = 2'd0;
        else if (code < 6'd32) level_group = 2'd1;
        else if (code < 6'd53) level_group = 2'd2;
        else                   level_group = 2'd3;
    endfunction

    // Offset of a ladder group, 336 (2 group - 3) in 1/32 LSB
    function automatic logic signed [11:0] group_offset(input logic [1:0] g);
        case (g)
            2'd0:    group_offset = -12'sd1008;
            2'd1:    group_offset = -12'sd336;
            2'd2:    group_offset = 12'sd336;
            default: group_offset = 12'sd1008;
        endcase
    endfunction

    // SEARCH ORDER
    // Seven entries for each top code (63, 61, 62): inner level 1 with 21, 20, 22, then level 2 with
    // 42, 40, 41, 43, so each level starts from its nominal code.
    function automatic logic [3:0] entry_top(input logic [4:0] e);
        entry_top = (e < 5'd7) ? 4'd3 : (e < 5'd14) ? 4'd9 : 4'd10;
    endfunction

    function automatic logic [3:0] entry_level(input logic [4:0] e);
        logic [2:0] k;
        k = 3'(e % 5'd7);
        case (k)
            3'd0: entry_level = 4'd1;  3'd1: entry_level = 4'd4;  3'd2: entry_level = 4'd5;
            3'd3: entry_level = 4'd2;  3'd4: entry_level = 4'd6;  3'd5: entry_level = 4'd7;
            default: entry_level = 4'd8;
        endcase
    endfunction

    logic [3:0]  state;
    logic [3:0]  index;
    logic [10:0] timer;
    logic        settled;           // timer has run down, registered a cycle ahead
    logic        wait_decision, wait_change;
    logic        nominal_only;
    logic signed [11:0] measured [LEVELS];
    logic [LEVELS-1:0] store_select;    // one-hot index, decoded a cycle before the store
    logic [6:0]  reading_p;

    // SWEEP
    logic        sweep_start, sweep_done, sweep_unfit, sweep_stuck;
    logic [5:0]  sweep_code;
    logic [6:0]  low, high;
    logic        sweep_clk, sweep_swap;
    logic [6:0]  reading;

    // A good comparator exceeds 15.8 mV of own offset at any of the four group common modes in
    // 0.1 % of parts (upper 95 % bound of its sigma at vdd/4 over 30 mismatch seeds, fast corner).
    // The ladder's steps at 1.14 V run about 0.1 % short of vdd/1008, so that band of 31.6 mV can
    // cover 29 taps, and a 30th needs more than 16.37 mV. A stuck comparator disagrees at all 63.
    // A sweep starts on a new group (pad change) or restarts from tap 0 (after a hold), a jump
    // of up to half the supply at the tap. At ss, 1.14 V and -40 C the comparator's hold node
    // took up to 128 ns to come within half a tap step (tb_ladder's pad change from 64 to 128,
    // followed past its strobe), so two more periods pass before the first strobe (182.4 ns).
    localparam int SWEEP_LEAD = 2;
    // With the impedance loop skipped, cal_en rises a cycle before the pads-up wait starts, and
    // the ladder's string took 190.5 ns to bring vdd/2 within half a step at ss, 1.14 V, -40 C.
    localparam int WAIT_LEAD = 3;

    tx_sweep #(.WIDTH(6), .LAST(62), .BAND_LIMIT(29), .PERIOD(PERIOD), .LEAD(SWEEP_LEAD)) sweep (
        .clk, .rst_n, .abort,
        .start(sweep_start),
        .rising(1'b0),
        .cmp_out,
        .code(sweep_code),
        .cmp_clk(sweep_clk),
        .cmp_swap(sweep_swap),
        .busy(),
        .done(sweep_done),
        .low, .high,
        .unfit(sweep_unfit),
        .stuck(sweep_stuck)
    );

    assign reading = 7'(low + high - 7'd1);

    // PADS-UP STROBE
    logic       wait_clk;

    tx_strobe #(.PERIOD(PERIOD), .LEAD(WAIT_LEAD)) wait_strobe (
        .clk, .rst_n,
        .restart(state == IDLE && start && !abort),
        .run(state == WAIT_UP && !abort),
        .cmp_out,
        .cmp_clk(wait_clk),
        .decision(wait_decision),
        .change(wait_change)
    );

    // OUTPUTS
    logic [5:0] code;
    logic [1:0] group;

    assign code      = level_code(index);
    assign group     = level_group(code);
    assign hold_code = (state == WAIT_UP) ? 6'd63 : code;
    assign cal_sel   = (state == READ_N) ? SELECT_PADN : SELECT_PADP;
    assign tap_sel   = (state == WAIT_UP) ? {2'd0, TAP_HALF}
                     : (state == READ_N) ? {2'd3 - group, sweep_code} : {group, sweep_code};
    assign cmp_clk   = wait_clk | sweep_clk;     // an idle strobe timer holds its own low
    assign cmp_swap  = (state == WAIT_UP) ? 1'b0 : sweep_swap;
    assign busy      = (state != IDLE);

    // Taken from the state, so a flag left from the last run can never end the next wait.
    assign pads_up   = (state != IDLE) && (state != WAIT_UP);

    // LEVEL ERRORS
    // E = 3 M(inner) - 2 M(0) - M(top) for level 1 and 3 M(inner) - M(0) - 2 M(top) for level 2.
    // Every sum and compare goes through one 16-bit adder on registers, a byte a cycle with the
    // carry held between, so no carry chain in a ck312 cycle is longer than eight bits. An entry
    // takes 17 cycles, CLOSE 9 and STORE 5.
    logic [4:0]  entry;
    logic [4:0]  phase;
    logic [3:0]  top, candidate;
    logic        first_of_level;
    logic        level_one;
    logic [15:0] accumulator;
    logic [15:0] operand;           // complemented for a subtract
    logic        subtract;          // carry into the low byte
    logic        carry;             // into the high byte, then out of it
    logic [15:0] error_size;
    logic [8:0]  low_sum, high_sum;

    assign level_one      = (candidate == 4'd1) || (candidate == 4'd4) || (candidate == 4'd5);
    assign first_of_level = (candidate == 4'd1) || (candidate == 4'd2);
    assign low_sum        = {1'b0, accumulator[7:0]} + {1'b0, operand[7:0]} + 9'(subtract);
    assign high_sum       = {1'b0, accumulator[15:8]} + {1'b0, operand[15:8]} + 9'(carry);

    logic [15:0] best_one, best_two;
    logic [5:0]  code_one, code_two;
    logic [15:0] chosen_cost;
    logic [5:0]  chosen_top, chosen_one, chosen_two;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            index        <= '0;
            timer        <= '0;
            settled      <= 1'b0;
            nominal_only <= 1'b1;
            reading_p    <= '0;
            sweep_start  <= 1'b0;
            done         <= 1'b0;
            unfit        <= 1'b0;
            stuck        <= 1'b0;
            levels_found <= {6'd63, 6'd42, 6'd21, 6'd0};
            entry        <= '0;
            phase        <= '0;
            top          <= '0;
            candidate    <= '0;
            accumulator  <= '0;
            operand      <= '0;
            subtract     <= 1'b0;
            carry        <= 1'b0;
            error_size   <= '0;
            best_one     <= '0;
            best_two     <= '0;
            code_one     <= 6'd21;
            code_two     <= 6'd42;
            chosen_cost  <= '0;
            chosen_top   <= 6'd63;
            chosen_one   <= 6'd21;
            chosen_two   <= 6'd42;
            store_select <= '0;
            for (int i = 0; i < LEVELS; i++)
                measured[i] <= '0;
        end else if (abort) begin
            state        <= IDLE;
            sweep_start  <= 1'b0;
            done         <= 1'b0;
            store_select <= '0;
        end else begin
            sweep_start  <= 1'b0;
            done         <= 1'b0;
            store_select <= '0;
            for (int i = 0; i < LEVELS; i++)
                if (store_select[i])
                    measured[i] <= accumulator[11:0];
            case (state)
                IDLE:
                    if (start) begin
                        state        <= WAIT_UP;
                        unfit        <= 1'b0;
                        stuck        <= 1'b0;
                        index        <= '0;
                        nominal_only <= 1'b1;
                        levels_found <= {6'd63, 6'd42, 6'd21, 6'd0};
                    end

                // PADS UP
                // The DAC is held at 63 and padp is strobed against vdd/2 once a strobe period until
                // it reads above. Without a driver supply the pads never come up, so this step can
                // stall and is ended by the sequencer's time-out.
                WAIT_UP:
                    if (wait_change && wait_decision) begin
                        state   <= HOLD;
                        timer   <= HOLD_SETTLE;
                        settled <= 1'b0;
                    end

                HOLD:
                    if (!settled) begin
                        timer   <= timer - 11'd1;
                        settled <= (timer == 11'd1);
                    end else begin
                        state       <= READ_P;
                        sweep_start <= 1'b1;
                    end

                READ_P:
                    if (sweep_done) begin
                        reading_p   <= reading;
                        state       <= READ_N;
                        sweep_start <= 1'b1;
                        if (sweep_unfit || sweep_stuck) begin
                            unfit <= 1'b1;
                            stuck <= sweep_stuck;
                            state <= IDLE;
                            sweep_start <= 1'b0;
                            done  <= 1'b1;
                        end
                    end

                READ_N:
                    if (sweep_done) begin
                        state       <= STORE;
                        phase       <= '0;
                        accumulator <= 16'(reading_p);
                        operand     <= ~16'(reading);
                        subtract    <= 1'b1;
                        if (sweep_unfit || sweep_stuck) begin
                            unfit <= 1'b1;
                            stuck <= sweep_stuck;
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end

                // M = padp reading - padn reading + 336 (2 group - 3)
                STORE: begin
                    phase <= phase + 5'd1;
                    case (phase)
                        5'd0: {carry, accumulator[7:0]} <= low_sum;
                        5'd1: begin
                            {carry, accumulator[15:8]} <= high_sum;
                            operand  <= 16'(group_offset(group));
                            subtract <= 1'b0;
                        end
                        5'd2: {carry, accumulator[7:0]} <= low_sum;
                        5'd3: begin
                            {carry, accumulator[15:8]} <= high_sum;
                            store_select <= LEVELS'(1) << index;
                        end
                        default: begin
                            phase <= '0;
                            if (index == 4'd3 && nominal_only) begin
                                state <= SEARCH;
                                entry <= '0;
                            end else if (index == 4'(LEVELS - 1)) begin
                                state <= SEARCH;
                                entry <= '0;
                            end else begin
                                index   <= index + 4'd1;
                                state   <= HOLD;
                                timer   <= HOLD_SETTLE;
                                settled <= 1'b0;
                            end
                        end
                    endcase
                end

                // BEST CHOICE
                // A candidate replaces the level's code only when it gains more than the reading
                // error, which leaves no carry out of size + ERROR - best.
                SEARCH: begin
                    phase <= phase + 5'd1;
                    case (phase)
                        5'd0: begin
                            candidate <= entry_level(entry);
                            top       <= entry_top(entry);
                        end
                        5'd1: begin
                            accumulator <= 16'(measured[candidate]);
                            operand     <= 16'(measured[candidate]) << 1;
                            subtract    <= 1'b0;
                        end
                        5'd2, 5'd4, 5'd6, 5'd9, 5'd12, 5'd14:
                            {carry, accumulator[7:0]} <= low_sum;
                        5'd3: begin
                            {carry, accumulator[15:8]} <= high_sum;
                            operand  <= ~(level_one ? 16'(measured[0]) << 1 : 16'(measured[0]));
                            subtract <= 1'b1;
                        end
                        5'd5: begin
                            {carry, accumulator[15:8]} <= high_sum;
                            operand <= ~(level_one ? 16'(measured[top]) : 16'(measured[top]) << 1);
                        end
                        5'd7: {carry, accumulator[15:8]} <= high_sum;

                        // size as 0 - E or E + 0
                        5'd8: begin
                            operand     <= accumulator[15] ? ~accumulator : 16'd0;
                            subtract    <= accumulator[15];
                            if (accumulator[15])
                                accumulator <= '0;
                        end
                        5'd10: {carry, accumulator[15:8]} <= high_sum;
                        5'd11: begin
                            error_size <= accumulator;
                            operand    <= 16'(ERROR);
                            subtract   <= 1'b0;
                        end
                        5'd13: begin
                            {carry, accumulator[15:8]} <= high_sum;
                            operand  <= ~(level_one ? best_one : best_two);
                            subtract <= 1'b1;
                        end
                        5'd15: {carry, accumulator[15:8]} <= high_sum;
                        default: begin
                            phase <= '0;
                            if (!nominal_only || first_of_level) begin
                                if (level_one) begin
                                    if (first_of_level || !carry) begin
                                        best_one <= error_size;
                                        code_one <= level_code(candidate);
                                    end
                                end else begin
                                    if (first_of_level || !carry) begin
                                        best_two <= error_size;
                                        code_two <= level_code(candidate);
                                    end
                                end
                            end
                            if (entry % 5'd7 == 5'd6)
                                state <= CLOSE;
                            else
                                entry <= entry + 5'd1;
                        end
                    endcase
                end

                // A top code other than 63 is taken only on the same clear gain. The larger cost is
                // found from the carry of best_two - best_one.
                CLOSE: begin
                    phase <= phase + 5'd1;
                    case (phase)
                        5'd0: begin
                            accumulator <= best_two;
                            operand     <= ~best_one;
                            subtract    <= 1'b1;
                        end
                        5'd1, 5'd4, 5'd6:
                            {carry, accumulator[7:0]} <= low_sum;
                        5'd2, 5'd7:
                            {carry, accumulator[15:8]} <= high_sum;
                        5'd3: begin
                            error_size  <= carry ? best_two : best_one;
                            accumulator <= carry ? best_two : best_one;
                            operand     <= 16'(ERROR);
                            subtract    <= 1'b0;
                        end
                        5'd5: begin
                            {carry, accumulator[15:8]} <= high_sum;
                            operand  <= ~chosen_cost;
                            subtract <= 1'b1;
                        end
                        default: begin
                            phase <= '0;
                            if (entry == 5'd6 || !carry) begin
                                chosen_cost <= error_size;
                                chosen_top  <= level_code(top);
                                chosen_one  <= code_one;
                                chosen_two  <= code_two;
                            end
                            if (nominal_only || entry == 5'd20)
                                state <= DECIDE;
                            else begin
                                entry <= entry + 5'd1;
                                state <= SEARCH;
                            end
                        end
                    endcase
                end

                DECIDE:
                    if (nominal_only && chosen_cost >= 16'(LIMIT - ERROR)) begin
                        // nominal codes are off: measure the candidates
                        nominal_only <= 1'b0;
                        index        <= 4'd4;
                        state        <= HOLD;
                        timer        <= HOLD_SETTLE;
                        settled      <= 1'b0;
                    end else begin
                        levels_found <= {chosen_top, chosen_two, chosen_one, 6'd0};
                        unfit        <= (chosen_cost >= 16'(LIMIT - ERROR));
                        state        <= IDLE;
                        done         <= 1'b1;
                    end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
