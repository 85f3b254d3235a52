// Code sweep with a straight and a swapped comparator decision at every code.
module tx_sweep #(
    parameter int WIDTH      = 5,
    parameter int LAST       = 31,
    parameter int BAND_LIMIT = 3,      // more codes than this in the offset band means a stuck comparator
    parameter int SETTLE     = 3       // cycles from a new code or swap to the strobe
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             abort,
    input  logic             start,        // pulse
    input  logic             rising,       // 1: the node rises past the reference as the code rises
    input  logic             cmp_out,
    output logic [WIDTH-1:0] code,
    output logic             cmp_clk,
    output logic             cmp_swap,
    output logic             busy,
    output logic             done,         // pulse
    output logic [WIDTH:0]   low,          // first code where a decision changed
    output logic [WIDTH:0]   high,         // first code where both changed
    output logic             unfit,        // end code reached, or both changed at the first code
    output logic             stuck         // decisions disagree at the first code or over the band limit
);

    localparam int STROBE = 2;

    logic [3:0]       timer;
    logic [1:0]       phase;           // 0 settle, 1 strobe, then the same swapped
    logic             straight_past;
    logic             low_found;
    logic [WIDTH:0]   band;
    logic             past;

    // The swapped decision is inverted, so both read "node above the reference" when true.
    assign past = cmp_swap ? (rising ? !cmp_out : cmp_out) : (rising ? cmp_out : !cmp_out);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            cmp_clk       <= 1'b0;
            cmp_swap      <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            low           <= '0;
            high          <= '0;
            unfit         <= 1'b0;
            stuck         <= 1'b0;
            timer         <= '0;
            phase         <= '0;
            straight_past <= 1'b0;
            low_found     <= 1'b0;
            band          <= '0;
        end else if (abort) begin
            busy    <= 1'b0;
            done    <= 1'b0;
            cmp_clk <= 1'b0;
        end else if (start) begin
            code      <= '0;
            cmp_clk   <= 1'b0;
            cmp_swap  <= 1'b0;
            busy      <= 1'b1;
            done      <= 1'b0;
            low       <= '0;
            high      <= '0;
            unfit     <= 1'b0;
            stuck     <= 1'b0;
            timer     <= 4'(SETTLE);
            phase     <= 2'd0;
            low_found <= 1'b0;
            band      <= '0;
        end else begin
            done <= 1'b0;
            if (busy) begin
                if (timer != 0) begin
                    timer <= timer - 4'd1;
                end else if (!phase[0]) begin
                    cmp_clk <= 1'b1;
                    timer   <= 4'(STROBE - 1);
                    phase   <= phase + 2'd1;
                end else if (!phase[1]) begin
                    // straight decision in, swap for the second
                    cmp_clk       <= 1'b0;
                    straight_past <= past;
                    cmp_swap      <= 1'b1;
                    timer         <= 4'(SETTLE);
                    phase         <= 2'd2;
                end else begin
                    // both decisions in
                    cmp_clk  <= 1'b0;
                    cmp_swap <= 1'b0;
                    timer    <= 4'(SETTLE);
                    phase    <= 2'd0;

                    if (straight_past != past) begin
                        band <= band + 1'b1;
                        if (code == 0 || band >= (WIDTH+1)'(BAND_LIMIT))
                            stuck <= 1'b1;
                        if (!low_found) begin
                            low       <= (WIDTH+1)'(code);
                            low_found <= 1'b1;
                        end
                    end

                    if (straight_past && past) begin
                        if (!low_found)
                            low <= (WIDTH+1)'(code);
                        high <= (WIDTH+1)'(code);
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (code == 0)
                            unfit <= 1'b1;
                    end else if (code == WIDTH'(LAST)) begin
                        if (!low_found && straight_past == past)
                            low <= (WIDTH+1)'(LAST + 1);
                        high  <= (WIDTH+1)'(LAST + 1);
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        unfit <= 1'b1;
                    end else begin
                        code <= code + 1'b1;
                    end
                end
            end
        end
    end

endmodule
