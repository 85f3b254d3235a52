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
    // A write is registered at the port and checked and stored one edge later, so the range checks
    // and the write enables do not share a cycle with the host's input delay. Reads stay
    // combinational from the port address.
    logic        write_held;
    logic [3:0]  address_held;
    logic [31:0] data_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_held   <= 1'b0;
            address_held <= '0;
            data_held    <= '0;
        end else begin
            write_held   <= write;
            address_held <= address;
            data_held    <= write_data;
        end
    end

    // RANGE CHECKS
    // |pre| + main + |post| = 64 is tested without a carry chain: the magnitudes are taken as
    // one's complements whose +1 goes in as carries, one carry-save step leaves two vectors, and
    // each bit of their sum against 64 is checked with the carry that 64 itself implies.
    logic signed [6:0] new_pre, new_post;
    logic [6:0]  new_main;
    logic [8:0]  pre_ones, post_ones, main_wide;
    logic [8:0]  save_sum, save_carry, implied_carry;
    logic [5:0]  level [4];
    logic        taps_valid, levels_valid;

    localparam logic [8:0] TAP_TOTAL = 9'd64;

    always_comb begin
        new_pre  = data_held[6:0];
        new_main = data_held[14:8];
        new_post = data_held[22:16];
        pre_ones   = {2'd0, new_pre ^ {7{new_pre[6]}}};
        post_ones  = {2'd0, new_post ^ {7{new_post[6]}}};
        main_wide  = {2'd0, new_main};
        save_sum   = pre_ones ^ post_ones ^ main_wide;
        save_carry = {(pre_ones[7:0] & post_ones[7:0]) | (pre_ones[7:0] & main_wide[7:0])
                      | (post_ones[7:0] & main_wide[7:0]), new_pre[6]};
        implied_carry = {(save_sum[7:0] & save_carry[7:0])
                         | ((save_sum[7:0] | save_carry[7:0]) & ~TAP_TOTAL[7:0]), new_post[6]};
        taps_valid = ((save_sum ^ save_carry ^ TAP_TOTAL) == implied_carry) && (new_main != 7'd0);
        for (int k = 0; k < 4; k++)
            level[k] = data_held[8*k +: 6];
        levels_valid = (level[0] < level[1]) && (level[1] < level[2]) && (level[2] < level[3]);
    end

    always_comb begin
        case (address_held)
            CTRL:          accept = (data_held[1:0] != 2'd3);
            TAPS:          accept = taps_valid;
            LEVELS:        accept = levels_valid;
            ZCODES, HOLD_CODE:
                           accept = 1'b1;
            TIMEOUT_ZCAL, TIMEOUT_WAIT, TIMEOUT_LTRIM, TIMEOUT_LUT:
                           accept = (data_held[19:0] != 20'd0);
            default:       accept = 1'b0;
        endcase
    end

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
            start <= 1'b0;
            if (write_held) begin
                refused <= !accept;
                if (accept) begin
                    case (address_held)
                        CTRL: begin
                            mode           <= data_held[1:0];
                            hold           <= data_held[2];
                            zcal_override  <= data_held[3];
                            ltrim_override <= data_held[4];
                            start          <= data_held[8];
                        end
                        TAPS: begin
                            tap_pre  <= new_pre;
                            tap_main <= new_main;
                            tap_post <= new_post;
                        end
                        LEVELS:        levels <= {level[3], level[2], level[1], level[0]};
                        ZCODES: begin
                            zpu_code <= data_held[4:0];
                            zpd_code <= data_held[12:8];
                        end
                        HOLD_CODE:     hold_code     <= data_held[5:0];
                        TIMEOUT_ZCAL:  timeout_zcal  <= data_held[19:0];
                        TIMEOUT_WAIT:  timeout_wait  <= data_held[19:0];
                        TIMEOUT_LTRIM: timeout_ltrim <= data_held[19:0];
                        TIMEOUT_LUT:   timeout_lut   <= data_held[19:0];
                        default: ;
                    endcase
                end
            end
        end
    end

    // READ
    always_comb begin
        case (address)
            CTRL:          read_data = {27'd0, ltrim_override, zcal_override, hold, mode};
            TAPS:          read_data = {9'd0, tap_post, 1'b0, tap_main, 1'b0, tap_pre};
            LEVELS:        read_data = {2'd0, levels[23:18], 2'd0, levels[17:12], 2'd0, levels[11:6], 2'd0, levels[5:0]};
            ZCODES:        read_data = {19'd0, zpd_code, 3'd0, zpu_code};
            HOLD_CODE:     read_data = {26'd0, hold_code};
            TIMEOUT_ZCAL:  read_data = {12'd0, timeout_zcal};
            TIMEOUT_WAIT:  read_data = {12'd0, timeout_wait};
            TIMEOUT_LTRIM: read_data = {12'd0, timeout_ltrim};
            TIMEOUT_LUT:   read_data = {12'd0, timeout_lut};
            STATUS:        read_data = {15'd0, refused, status};
            ZCODES_USED:   read_data = {19'd0, codes_used[9:5], 3'd0, codes_used[4:0]};
            LEVELS_USED:   read_data = {2'd0, levels_used[23:18], 2'd0, levels_used[17:12], 2'd0, levels_used[11:6], 2'd0, levels_used[5:0]};
            default:       read_data = '0;
        endcase
    end

endmodule
