// Bring-up sequencer: reset, impedance calibration, level trim, look-up table build, data.
module tx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,              // pulse: run the bring-up again
    input  logic        zcal_override,      // keep the register codes, skip the loop
    input  logic        ltrim_override,
    input  logic [19:0] timeout_zcal,       // clock counts
    input  logic [19:0] timeout_wait,
    input  logic [19:0] timeout_ltrim,
    input  logic [19:0] timeout_lut,

    output logic        zcal_start,
    output logic        zcal_abort,
    input  logic        zcal_done,
    output logic        ltrim_start,
    output logic        ltrim_abort,
    input  logic        ltrim_pads_up,
    input  logic        ltrim_done,
    output logic        lut_build,
    input  logic        lut_busy,

    output logic [2:0]  step,
    output logic        cal_en,
    output logic        hold,               // DAC held by the level trim
    output logic        zcal_valid,         // use the loop's codes
    output logic        ltrim_valid,        // use the loop's levels
    output logic [3:0]  timed_out           // {lut, ltrim, wait, zcal}
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] ZCAL = 3'd1;
    localparam logic [2:0] WAIT_UP = 3'd2;
    localparam logic [2:0] LTRIM = 3'd3;
    localparam logic [2:0] LUT = 3'd4;
    localparam logic [2:0] DATA = 3'd5;

    localparam int RESET_CYCLES = 16;

    logic [19:0] count;
    logic        low_full;              // count[9:0] is all ones
    logic [19:0] limit;                 // time-out of the step, registered a cycle after the step
    logic [2:0]  last_step;
    logic        entered;               // first cycle of a step
    logic        high_above, high_equal, low_reached;
    logic        at_limit;

    assign cal_en = (step == ZCAL) || (step == WAIT_UP) || (step == LTRIM);
    assign hold   = (step == WAIT_UP) || (step == LTRIM);

    // TIME-OUT SELECT
    // The limit follows its register every cycle, so a time-out written below the running count
    // ends the step too. It lags the step by one cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            limit     <= '0;
            last_step <= RESET;
        end else begin
            last_step <= step;
            case (step)
                WAIT_UP: limit <= timeout_wait;
                LTRIM:   limit <= timeout_ltrim;
                LUT:     limit <= timeout_lut;
                default: limit <= timeout_zcal;
            endcase
        end
    end

    assign entered = (step != last_step);

    // TIME-OUT COMPARE
    // count >= limit is registered in its two ten-bit halves and joined a cycle later, so a step
    // with a time-out of N ends on the edge N + 2 after its entry. In a step's first cycle the
    // halves come from the last step's count and the limit is still the last step's, so they are
    // ignored in that cycle and cleared at its end.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_above  <= 1'b0;
            high_equal  <= 1'b0;
            low_reached <= 1'b0;
        end else if (entered) begin
            high_above  <= 1'b0;
            high_equal  <= 1'b0;
            low_reached <= 1'b0;
        end else begin
            high_above  <= (count[19:10] > limit[19:10]);
            high_equal  <= (count[19:10] == limit[19:10]);
            low_reached <= (count[9:0] >= limit[9:0]);
        end
    end

    assign at_limit = !entered && (high_above || (high_equal && low_reached));

    // STEPS
    // Each step's count starts again at its entry, and a count at or past its time-out ends the step.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= RESET;
            count       <= '0;
            low_full    <= 1'b0;
            zcal_start  <= 1'b0;
            zcal_abort  <= 1'b0;
            ltrim_start <= 1'b0;
            ltrim_abort <= 1'b0;
            lut_build   <= 1'b0;
            zcal_valid  <= 1'b0;
            ltrim_valid <= 1'b0;
            timed_out   <= '0;
        end else if (start) begin
            step        <= RESET;
            count       <= '0;
            low_full    <= 1'b0;
            zcal_start  <= 1'b0;
            zcal_abort  <= 1'b1;
            ltrim_start <= 1'b0;
            ltrim_abort <= 1'b1;
            lut_build   <= 1'b0;
            zcal_valid  <= 1'b0;
            ltrim_valid <= 1'b0;
            timed_out   <= '0;
        end else begin
            zcal_start  <= 1'b0;
            zcal_abort  <= 1'b0;
            ltrim_start <= 1'b0;
            ltrim_abort <= 1'b0;
            lut_build   <= 1'b0;
            // The upper half counts on a registered carry from the lower, so no carry chain is longer
            // than ten bits. low_full is cleared wherever the count is.
            if (step != DATA) begin
                count[9:0] <= count[9:0] + 10'd1;
                low_full   <= (count[9:0] == 10'h3FE);
                if (low_full)
                    count[19:10] <= count[19:10] + 10'd1;
            end
            case (step)
                RESET:
                    if (count == 20'(RESET_CYCLES - 1)) begin
                        count    <= '0;
                        low_full <= 1'b0;
                        if (!zcal_override) begin
                            step       <= ZCAL;
                            zcal_start <= 1'b1;
                        end else if (!ltrim_override) begin
                            step        <= WAIT_UP;
                            ltrim_start <= 1'b1;
                        end else begin
                            step      <= LUT;
                            lut_build <= 1'b1;
                        end
                    end

                ZCAL:
                    if (zcal_done || at_limit) begin
                        count    <= '0;
                        low_full <= 1'b0;
                        if (zcal_done)
                            zcal_valid <= 1'b1;
                        else begin
                            zcal_abort   <= 1'b1;
                            timed_out[0] <= 1'b1;
                        end
                        if (!ltrim_override) begin
                            step        <= WAIT_UP;
                            ltrim_start <= 1'b1;
                        end else begin
                            step      <= LUT;
                            lut_build <= 1'b1;
                        end
                    end

                WAIT_UP:
                    if (ltrim_pads_up) begin
                        count    <= '0;
                        low_full <= 1'b0;
                        step     <= LTRIM;
                    end else if (at_limit) begin
                        count        <= '0;
                        low_full     <= 1'b0;
                        ltrim_abort  <= 1'b1;
                        timed_out[1] <= 1'b1;
                        step         <= LUT;
                        lut_build    <= 1'b1;
                    end

                LTRIM:
                    if (ltrim_done || at_limit) begin
                        count    <= '0;
                        low_full <= 1'b0;
                        if (ltrim_done)
                            ltrim_valid <= 1'b1;
                        else begin
                            ltrim_abort  <= 1'b1;
                            timed_out[2] <= 1'b1;
                        end
                        step      <= LUT;
                        lut_build <= 1'b1;
                    end

                // The build is started on entry, and its busy is watched from the next cycle, once it is up.
                LUT:
                    if (!entered && (!lut_busy || at_limit)) begin
                        if (lut_busy)
                            timed_out[3] <= 1'b1;
                        step <= DATA;
                    end

                default: ;
            endcase
        end
    end

endmodule
