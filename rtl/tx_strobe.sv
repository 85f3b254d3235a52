// Comparator strobe timer shared by the code sweep and the wait for the pads.
module tx_strobe #(
    parameter int PERIOD = 20,         // cycles from one strobe to the next
    parameter int LEAD   = 0           // whole periods without a strobe after a restart
) (
    input  logic clk,
    input  logic rst_n,
    input  logic restart,              // pulse: the first strobe comes PERIOD - 3 + LEAD * PERIOD cycles later
    input  logic run,                  // the timer counts while high; low holds cmp_clk low
    input  logic cmp_out,
    output logic cmp_clk,
    output logic decision,             // cmp_out one edge after the last strobe ended
    output logic change                // the cycle after that edge: act on decision
);

    // cmp_clk is high for cycle 0 and cmp_out is read one edge after the edge that ends it. At
    // slow a decision near the flip point can come after that first edge, which reaches the
    // comparator's pin a routed delay late, and the SR latch holds the decision while cmp_clk is
    // low. The user changes code and swap one edge after the read, so the tap and the
    // comparator's samplers settle for PERIOD - 3 cycles.
    //
    // A restart follows a large tap or input jump (a new pad, group or start code, or the
    // ladder just enabled), which the ladder and the comparator's hold node do not settle
    // to half a tap step in PERIOD - 3 cycles at slow and cold. LEAD whole periods then
    // pass with cmp_clk low and no change before the first strobe.
    localparam int TIMER_BITS = $clog2(PERIOD);
    localparam int LEAD_BITS = $clog2(LEAD + 1) > 0 ? $clog2(LEAD + 1) : 1;
    localparam logic [TIMER_BITS-1:0] FALL = 1;
    localparam logic [TIMER_BITS-1:0] READ = 2;
    localparam logic [TIMER_BITS-1:0] CHANGE = 3;
    localparam logic [TIMER_BITS-1:0] LAST_CYCLE = TIMER_BITS'(PERIOD - 1);

    logic [TIMER_BITS-1:0] timer;
    logic [LEAD_BITS-1:0]  lead;         // periods still to pass before the first strobe

    assign change = run && (timer == CHANGE) && (lead == '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer    <= '0;
            lead     <= '0;
            cmp_clk  <= 1'b0;
            decision <= 1'b0;
        end else if (restart) begin
            timer   <= CHANGE + 1'b1;
            lead    <= LEAD_BITS'(LEAD);
            cmp_clk <= 1'b0;
        end else if (!run) begin
            cmp_clk <= 1'b0;
        end else begin
            timer <= (timer == LAST_CYCLE) ? '0 : timer + 1'b1;
            if (timer == '0 && lead == '0)
                cmp_clk <= 1'b1;
            else if (timer == FALL)
                cmp_clk <= 1'b0;
            if (timer == CHANGE && lead != '0)
                lead <= lead - 1'b1;
            if (timer == READ)
                decision <= cmp_out;
        end
    end

endmodule
