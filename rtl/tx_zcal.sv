// Impedance calibration: pull-down code against zq, then pull-up code against a replica pull-down.
module tx_zcal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       start,          // pulse
    input  logic       cmp_out,
    output logic [4:0] zpu,            // codes on the pins while the loop runs
    output logic [4:0] zpd,
    output logic [1:0] cal_sel,
    output logic       cmp_clk,
    output logic       cmp_swap,
    output logic       busy,
    output logic       done,           // pulse
    output logic [4:0] zpu_found,
    output logic [4:0] zpd_found,
    output logic       pd_unfit,
    output logic       pu_unfit,
    output logic       stuck
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] PULL_DOWN = 2'd1;
    localparam logic [1:0] PULL_UP = 2'd2;

    localparam logic [1:0] SELECT_ZQ  = 2'd0;    // replica pull-down against the precision resistor
    localparam logic [1:0] SELECT_RPU = 2'd1;    // replica pull-up against a replica pull-down

    logic [1:0] state;
    logic       sweep_start;
    logic [4:0] sweep_code;
    logic       sweep_done;
    logic [5:0] low, high;
    logic       sweep_unfit, sweep_stuck;
    logic [4:0] result;
    logic       half;
    logic       pd_half;        // pull-down crossing on a half code, the lower code kept

    // The zq node falls as the pull-down code rises, and rpu rises with the pull-up code.
    // A good comparator exceeds 9.4 mV of own offset at vdd/2 in 0.1 % of parts (upper 95 % bound
    // of its sigma over 30 mismatch seeds), and that band of 18.9 mV covers at most 7 codes of the
    // smallest zq or rpu step on the corner tables (3.05 mV at ss, 1.14 V, -40 C). A stuck
    // comparator disagrees at all 32 codes.
    // cal_en rises two cycles before the first pass starts, and the ladder's string took 190.5 ns
    // to bring its vdd/2 tap within half a step at ss, 1.14 V, -40 C, so each pass waits three
    // more periods before its first strobe.
    tx_sweep #(.WIDTH(5), .LAST(31), .BAND_LIMIT(7), .LEAD(3)) sweep (
        .clk, .rst_n, .abort,
        .start(sweep_start),
        .rising(state == PULL_UP),
        .cmp_out,
        .code(sweep_code),
        .cmp_clk, .cmp_swap,
        .busy(),
        .done(sweep_done),
        .low, .high,
        .unfit(sweep_unfit),
        .stuck(sweep_stuck)
    );

    // NEAREST CODE
    // Each order flips just below its first past code, so the crossing, with the offset
    // cancelled, sits at (low + high - 1) / 2. An empty or even band puts it on a half code
    // that decisions at whole codes cannot split, since the ladder has no tap near vdd/2.
    // The pull-down then keeps the lower code. The pull-up is aimed at the pull-down's
    // crossing, not at the code kept, so that lost half code is added to its own crossing
    // before it is rounded down. A pass that reaches an end code leaves that code.
    always_comb begin
        logic [6:0] total;
        total = 7'(low) + 7'(high) - 7'd1 + 7'(pd_half);
        half = total[0] && !sweep_unfit;
        if (sweep_unfit)
            result = (high == 6'd0) ? 5'd0 : 5'd31;
        else
            result = 5'(total >> 1);
    end

    assign zpd     = (state == PULL_DOWN) ? sweep_code : zpd_found;
    assign zpu     = (state == PULL_UP) ? sweep_code : zpu_found;
    assign cal_sel = (state == PULL_UP) ? SELECT_RPU : SELECT_ZQ;
    assign busy    = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            sweep_start <= 1'b0;
            done        <= 1'b0;
            zpu_found   <= 5'd15;
            zpd_found   <= 5'd15;
            pd_half     <= 1'b0;
            pd_unfit    <= 1'b0;
            pu_unfit    <= 1'b0;
            stuck       <= 1'b0;
        end else if (abort) begin
            state       <= IDLE;
            sweep_start <= 1'b0;
            done        <= 1'b0;
        end else begin
            sweep_start <= 1'b0;
            done        <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        state       <= PULL_DOWN;
                        sweep_start <= 1'b1;
                        pd_half     <= 1'b0;
                        pd_unfit    <= 1'b0;
                        pu_unfit    <= 1'b0;
                        stuck       <= 1'b0;
                    end
                PULL_DOWN:
                    if (sweep_done) begin
                        zpd_found   <= result;
                        pd_half     <= half;
                        pd_unfit    <= sweep_unfit;
                        stuck       <= sweep_stuck;
                        state       <= PULL_UP;
                        sweep_start <= 1'b1;
                    end
                PULL_UP:
                    if (sweep_done) begin
                        zpu_found <= result;
                        pu_unfit  <= sweep_unfit;
                        stuck     <= stuck | sweep_stuck;
                        state     <= IDLE;
                        done      <= 1'b1;
                    end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
