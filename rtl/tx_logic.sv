// Logic of the PAM4 transmitter lane, from the host word to the slice words and calibration controls.
module tx_logic (
    input  logic        ck312,
    input  logic        rst_n,
    output logic        clk_word,
    input  logic [63:0] word_in,

    // REGISTER PORT (ck312)
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,

    // SLICES AND TRIM
    output logic [55:0] d,
    output logic [4:0]  zpu,
    output logic [4:0]  zpd,

    // CALIBRATION
    output logic        cal_en,
    output logic [1:0]  cal_sel,
    output logic [7:0]  tap_sel,
    output logic        cmp_swap,
    output logic        cmp_clk,
    input  logic        cmp_out
);

    // RESET
    // Asserted at once, released two ck312 edges later.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ck312 or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // WORD CLOCK
    // clk_word leaves through an AND gate after the divider register, so the flow can create its
    // generated clock on a gate and not on the register's own output. The enable rises while the
    // divided clock is low, so the gate cannot glitch.
    logic [1:0] divider;
    logic       word_clock;
    logic       word_clock_enable;
    logic       load;

    always_ff @(posedge ck312 or negedge reset_n)
        if (!reset_n) begin
            divider           <= 2'd0;
            word_clock        <= 1'b0;
            word_clock_enable <= 1'b0;
        end else begin
            divider           <= divider + 2'd1;
            word_clock        <= (divider == 2'd1 || divider == 2'd2);
            word_clock_enable <= 1'b1;
        end

    assign clk_word = word_clock & word_clock_enable;

    // clk_word rises on the edge that leaves the divider at 2; the word is loaded on the next edge.
    assign load = (divider == 2'd2);

    // WORD CAPTURE
    logic [63:0] host_word;

    always_ff @(posedge clk_word or negedge reset_n)
        if (!reset_n)
            host_word <= '0;
        else
            host_word <= word_in;

    // REGISTERS
    logic [1:0]  mode;
    logic        reg_hold, zcal_override, ltrim_override, start;
    logic signed [6:0] tap_pre, tap_post;
    logic [6:0]  tap_main;
    logic [23:0] reg_levels, levels_used;
    logic [4:0]  reg_zpu, reg_zpd, zpu_used, zpd_used;
    logic [5:0]  reg_hold_code;
    logic [19:0] timeout_zcal, timeout_wait, timeout_ltrim, timeout_lut;
    logic [15:0] status;

    tx_regs regs (
        .clk(ck312), .rst_n(reset_n),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .mode, .hold(reg_hold), .zcal_override, .ltrim_override, .start,
        .tap_pre, .tap_main, .tap_post,
        .levels(reg_levels), .zpu_code(reg_zpu), .zpd_code(reg_zpd), .hold_code(reg_hold_code),
        .timeout_zcal, .timeout_wait, .timeout_ltrim, .timeout_lut,
        .status, .codes_used({zpd_used, zpu_used}), .levels_used
    );

    // SEQUENCER
    logic       zcal_start, zcal_abort, zcal_done, zcal_valid;
    logic       ltrim_start, ltrim_abort, ltrim_done, ltrim_valid, ltrim_pads_up;
    logic       lut_build, lut_busy;
    logic [2:0] step;
    logic       seq_hold;
    logic [3:0] timed_out;

    tx_seq seq (
        .clk(ck312), .rst_n(reset_n), .start,
        .zcal_override, .ltrim_override,
        .timeout_zcal, .timeout_wait, .timeout_ltrim, .timeout_lut,
        .zcal_start, .zcal_abort, .zcal_done,
        .ltrim_start, .ltrim_abort, .ltrim_pads_up, .ltrim_done,
        .lut_build, .lut_busy,
        .step, .cal_en, .hold(seq_hold), .zcal_valid, .ltrim_valid, .timed_out
    );

    // IMPEDANCE CALIBRATION
    logic [4:0] zcal_zpu, zcal_zpd, zpu_found, zpd_found;
    logic [1:0] zcal_sel;
    logic       zcal_clk, zcal_swap, zcal_busy;
    logic       pd_unfit, pu_unfit, zcal_stuck;

    tx_zcal zcal (
        .clk(ck312), .rst_n(reset_n), .abort(zcal_abort), .start(zcal_start), .cmp_out,
        .zpu(zcal_zpu), .zpd(zcal_zpd), .cal_sel(zcal_sel),
        .cmp_clk(zcal_clk), .cmp_swap(zcal_swap),
        .busy(zcal_busy), .done(zcal_done),
        .zpu_found, .zpd_found, .pd_unfit, .pu_unfit, .stuck(zcal_stuck)
    );

    assign zpu_used = (zcal_valid && !zcal_override) ? zpu_found : reg_zpu;
    assign zpd_used = (zcal_valid && !zcal_override) ? zpd_found : reg_zpd;

    // The trim codes leave from flops, a cycle after the loop or the registers change them,
    // since the select on the sequencer's step reached the ports 0.05 ns late at slow.
    always_ff @(posedge ck312 or negedge reset_n)
        if (!reset_n) begin
            zpu <= 5'd15;
            zpd <= 5'd15;
        end else begin
            zpu <= (step == 3'd1) ? zcal_zpu : zpu_used;
            zpd <= (step == 3'd1) ? zcal_zpd : zpd_used;
        end

    // LEVEL TRIM
    logic [5:0]  ltrim_code;
    logic [1:0]  ltrim_sel;
    logic [7:0]  ltrim_tap;
    logic        ltrim_clk, ltrim_swap, ltrim_busy;
    logic [23:0] levels_found;
    logic        ltrim_unfit, ltrim_stuck;

    tx_ltrim ltrim (
        .clk(ck312), .rst_n(reset_n), .abort(ltrim_abort), .start(ltrim_start), .cmp_out,
        .hold_code(ltrim_code), .cal_sel(ltrim_sel), .tap_sel(ltrim_tap),
        .cmp_clk(ltrim_clk), .cmp_swap(ltrim_swap),
        .busy(ltrim_busy), .pads_up(ltrim_pads_up), .done(ltrim_done),
        .levels_found, .unfit(ltrim_unfit), .stuck(ltrim_stuck)
    );

    assign levels_used = (ltrim_valid && !ltrim_override) ? levels_found : reg_levels;

    // COMPARATOR CONTROLS
    // The impedance loop keeps the vdd/2 tap selected as the replica's reference. Only one strobe
    // timer runs at a time and an idle one holds its cmp_clk low, so the strobes are ORed and
    // cmp_clk leaves one gate after its flop.
    assign cal_sel  = zcal_busy ? zcal_sel : ltrim_busy ? ltrim_sel : 2'd0;
    assign tap_sel  = ltrim_busy ? ltrim_tap : 8'd63;
    assign cmp_swap = zcal_busy ? zcal_swap : ltrim_busy ? ltrim_swap : 1'b0;
    assign cmp_clk  = zcal_clk | ltrim_clk;

    // DATA PATH
    logic [63:0] word_symbols;
    logic [15:0] symbols;
    logic [47:0] ffe_codes, codes;

    tx_prbs prbs (
        .clk(ck312), .rst_n(reset_n), .load, .mode, .host_word, .symbols(word_symbols)
    );

    tx_ser32 ser32 (
        .clk(ck312), .rst_n(reset_n), .load, .word_symbols, .symbols
    );

    tx_ffe ffe (
        .clk(ck312), .rst_n(reset_n), .build(lut_build),
        .tap_pre, .tap_main, .tap_post, .levels(levels_used),
        .symbols, .codes(ffe_codes), .busy(lut_busy)
    );

    // The level trim holds the DAC at one code with the FFE out of the path.
    assign codes = seq_hold ? {8{ltrim_code}} : reg_hold ? {8{reg_hold_code}} : ffe_codes;

    tx_encode encode (
        .clk(ck312), .rst_n(reset_n), .codes, .d
    );

    // STATUS
    assign status = {step == 3'd5, step, timed_out, ltrim_stuck, ltrim_unfit, zcal_stuck, pu_unfit, pd_unfit};

endmodule
