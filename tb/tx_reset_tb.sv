// Reset test: counts output bits of tx_logic that are unknown after reset.
`timescale 1ps / 1ps
module tx_reset_tb;

    localparam int PERIOD = 3200;
    localparam int CYCLES = 2000;

    logic        ck312 = 1'b0;
    logic        rst_n = 1'b0;
    logic [63:0] word_in = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [31:0] reg_write_data = '0;
    logic        cmp_out = 1'b0;

    logic        clk_word;
    logic [31:0] reg_read_data;
    logic [55:0] d;
    logic [4:0]  zpu, zpd;
    logic        cal_en, cmp_swap, cmp_clk;
    logic [1:0]  cal_sel;
    logic [7:0]  tap_sel;

    tx_logic dut (.*);

    always #(PERIOD / 2) ck312 = !ck312;

    // OUTPUTS
    localparam int WIDTH = 1 + 32 + 56 + 5 + 5 + 1 + 2 + 8 + 1 + 1;
    wire [WIDTH-1:0] outputs = {clk_word, reg_read_data, d, zpu, zpd, cal_en, cal_sel, tap_sel,
                                cmp_swap, cmp_clk};
    logic [WIDTH-1:0] seen_unknown = '0;

    // The register address walks over the whole map so every read-back path is looked at.
    initial begin
        repeat (4) @(posedge ck312);
        #(PERIOD / 4) rst_n = 1'b1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge ck312);
            reg_address = cycle[3:0];
            #(PERIOD / 4);
            for (int i = 0; i < WIDTH; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    seen_unknown[i] = 1'b1;
        end
        $display("reset_unknown_bits = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
