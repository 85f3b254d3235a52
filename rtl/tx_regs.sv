// Register block on ck312; a write out of range is refused and changes nothing else.
module tx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    output logic [1:0]  mode,
    output logic        hold,
    output logic        zcal_override,
    output logic        ltrim_override,
    output logic        start,          // pulse
    output logic signed [6:0] tap_pre,
    output logic        [6:0] tap_main,
    output logic signed [6:0] tap_post,
    output logic [23:0] levels,
    output logic [4:0]  zpu_code,
    output logic [4:0]  zpd_code,
    output logic [5:0]  hold_code,
    output logic [19:0] timeout_zcal,
    output logic [19:0] timeout_wait,
    output logic [19:0] timeout_ltrim,
    output logic [19:0] timeout_lut,

    input  logic [15:0] status,         // from the sequencer and loops
    input  logic [9:0]  codes_used,     // {zpd, zpu}
    input  logic [23:0] levels_used
);

    // ADDRESSES
    localparam logic [3:0] CTRL          = 4'd0;
    localparam logic [3:0] TAPS          = 4'd1;
    localparam logic [3:0] LEVELS        = 4'd2;
    localparam logic [3:0] ZCODES        = 4'd3;
    localparam logic [3:0] HOLD_CODE     = 4'd4;
    localparam logic [3:0] TIMEOUT_ZCAL  = 4'd5;
    localparam logic [3:0] TIMEOUT_WAIT  = 4'd6;
    localparam logic [3:0] TIMEOUT_LTRIM = 4'd7;
    localparam logic [3:0] TIMEOUT_LUT   = 4'd8;
    localparam logic [3:0] STATUS        = 4'd9;
    localparam logic [3:0] ZCODES_USED   = 4'd10;
    localparam logic [3:0] LEVELS_USED   = 4'd11;

    logic        refused;
    logic        accept;

    // WRITE PORT
    // A write is registered at the port and checked and stored one edge later, so the host's input
    // delay, the range checks and the write enables do not share a cycle.
    //
    // |pre| + main + |post| = 64 is tested without a carry chain. The magnitudes are taken as one's
    // complements whose +1 goes in as carries, and one carry-save step at the port leaves two
    // vectors. Each bit of their sum is then checked against 64 with the carry that 64 implies. The
    // level order is compared at the port too.
    localparam logic [8:0] TAP_TOTAL = 9'd64;

    logic        write_held;
    logic [15:0] select_held;       // one-hot address of the held write
    logic [31:0] data_held;
    logic [8:0]  pre_ones, post_ones, main_wide;
    logic [8:0]  save_sum, save_carry, implied_carry;
    logic [2:0]  levels_rising;     // level k + 1 above level k, from the port

    assign pre_ones  = {2'd0, write_data[6:0] ^ {7{write_data[6]}}};
    assign post_ones = {2'd0, write_data[22:16] ^ {7{write_data[22]}}};
    assign main_wide = {2'd0, write_data[14:8]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_held    <= 1'b0;
            select_held   <= '0;
            data_held     <= '0;
            save_sum      <= '0;
            save_carry    <= '0;
            levels_rising <= '0;
        end else begin
            write_held    <= write;
            select_held   <= write ? 16'(1) << address : '0;
            data_held     <= write_data;
            save_sum      <= pre_ones ^ post_ones ^ main_wide;
            save_carry    <= {(pre_ones[7:0] & post_ones[7:0]) | (pre_ones[7:0] & main_wide[7:0])
                              | (post_ones[7:0] & main_wide[7:0]), write_data[6]};
            for (int k = 0; k < 3; k++)
                levels_rising[k] <= (write_data[8*k +: 6] < write_data[8*(k + 1) +: 6]);
        end
    end

    // RANGE CHECKS
    logic signed [6:0] new_pre, new_post;
    logic [6:0]  new_main;
    logic [5:0]  level [4];
    logic        taps_valid, levels_valid;

    always_comb begin
        new_pre  = data_held[6:0];
        new_main = data_held[14:8];
        new_post = data_held[22:16];
        implied_carry = {(save_sum[7:0] & save_carry[7:0])
                         | ((save_sum[7:0] | save_carry[7:0]) & ~TAP_TOTAL[7:0]), new_post[6]};
        taps_valid = ((save_sum ^ save_carry ^ TAP_TOTAL) == implied_carry) && (new_main != 7'd0);
        for (int k = 0; k < 4; k++)
            level[k] = data_held[8*k +: 6];
        levels_valid = &levels_rising;
    end

    // WRITE ENABLES
    // Each register has its own enable, so only the taps and levels wait for their range checks.
    logic write_ctrl, write_taps, write_levels, write_zcodes, write_hold_code;
    logic write_timeout_zcal, write_timeout_wait, write_timeout_ltrim, write_timeout_lut;
    logic timeout_valid;

    assign timeout_valid       = (data_held[19:0] != 20'd0);
    assign write_ctrl          = select_held[CTRL] && (data_held[1:0] != 2'd3);
    assign write_taps          = select_held[TAPS] && taps_valid;
    assign write_levels        = select_held[LEVELS] && levels_valid;
    assign write_zcodes        = select_held[ZCODES];
    assign write_hold_code     = select_held[HOLD_CODE];
    assign write_timeout_zcal  = select_held[TIMEOUT_ZCAL] && timeout_valid;
    assign write_timeout_wait  = select_held[TIMEOUT_WAIT] && timeout_valid;
    assign write_timeout_ltrim = select_held[TIMEOUT_LTRIM] && timeout_valid;
    assign write_timeout_lut   = select_held[TIMEOUT_LUT] && timeout_valid;
    assign accept = write_ctrl || write_taps || write_levels || write_zcodes || write_hold_code
                 || write_timeout_zcal || write_timeout_wait || write_timeout_ltrim || write_timeout_lut;

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode           <= 2'd1;
            hold           <= 1'b0;
            zcal_override  <= 1'b0;
            ltrim_override <= 1'b0;
            start          <= 1'b0;
            tap_pre        <= 7'sd0;
            tap_main       <= 7'd64;
            tap_post       <= 7'sd0;
            levels         <= {6'd63, 6'd42, 6'd21, 6'd0};
            zpu_code       <= 5'd15;
            zpd_code       <= 5'd15;
            hold_code      <= 6'd0;
            timeout_zcal   <= 20'd8192;
            timeout_wait   <= 20'd1024;
            timeout_ltrim  <= 20'd262144;
            timeout_lut    <= 20'd1024;
            refused        <= 1'b0;
        end else begin
            start <= write_ctrl && data_held[8];
            if (write_held)
                refused <= !accept;
            if (write_ctrl) begin
                mode           <= data_held[1:0];
                hold           <= data_held[2];
                zcal_override  <= data_held[3];
                ltrim_override <= data_held[4];
            end
            if (write_taps) begin
                tap_pre  <= new_pre;
                tap_main <= new_main;
                tap_post <= new_post;
            end
            if (write_levels)
                levels <= {level[3], level[2], level[1], level[0]};
            if (write_zcodes) begin
                zpu_code <= data_held[4:0];
                zpd_code <= data_held[12:8];
            end
            if (write_hold_code)     hold_code     <= data_held[5:0];
            if (write_timeout_zcal)  timeout_zcal  <= data_held[19:0];
            if (write_timeout_wait)  timeout_wait  <= data_held[19:0];
            if (write_timeout_ltrim) timeout_ltrim <= data_held[19:0];
            if (write_timeout_lut)   timeout_lut   <= data_held[19:0];
        end
    end

    // READ
    // The address is registered at the port and the read mux after it, so read_data is valid
    // two ck312 edges after the address. A read from the address port into one register
    // still missed setup at slow by 0.12 ns after routing.
    logic [3:0] read_address;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_address <= '0;
            read_data    <= '0;
        end else begin
            read_address <= address;
            case (read_address)
                CTRL:          read_data <= {27'd0, ltrim_override, zcal_override, hold, mode};
                TAPS:          read_data <= {9'd0, tap_post, 1'b0, tap_main, 1'b0, tap_pre};
                LEVELS:        read_data <= {2'd0, levels[23:18], 2'd0, levels[17:12], 2'd0, levels[11:6], 2'd0, levels[5:0]};
                ZCODES:        read_data <= {19'd0, zpd_code, 3'd0, zpu_code};
                HOLD_CODE:     read_data <= {26'd0, hold_code};
                TIMEOUT_ZCAL:  read_data <= {12'd0, timeout_zcal};
                TIMEOUT_WAIT:  read_data <= {12'd0, timeout_wait};
                TIMEOUT_LTRIM: read_data <= {12'd0, timeout_ltrim};
                TIMEOUT_LUT:   read_data <= {12'd0, timeout_lut};
                STATUS:        read_data <= {15'd0, refused, status};
                ZCODES_USED:   read_data <= {19'd0, codes_used[9:5], 3'd0, codes_used[4:0]};
                LEVELS_USED:   read_data <= {2'd0, levels_used[23:18], 2'd0, levels_used[17:12], 2'd0, levels_used[11:6], 2'd0, levels_used[5:0]};
                default:       read_data <= '0;
            endcase
        end
    end

endmodule
