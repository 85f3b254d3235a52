// Code sweep with a straight and a swapped comparator decision at every code.
module tx_sweep #(
    parameter int WIDTH      = 5,
    parameter int LAST       = 31,
    parameter int BAND_LIMIT = 6,      // more codes than this in the offset band means a stuck comparator
    parameter int PERIOD     = 20,     // cycles from one strobe to the next
    parameter int LEAD       = 0       // whole periods added before the first strobe of a sweep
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
    output logic             stuck         // decisions disagree over more codes than the band limit
);

    logic             swapped;         // the swapped decision of this code is next or in
    logic             decision;        // cmp_out at the end of the strobe
    logic             change;          // act on the decision
    logic             straight_past;
    logic             low_found;
    logic [WIDTH:0]   band;
    logic             past;

    tx_strobe #(.PERIOD(PERIOD), .LEAD(LEAD)) strobe (
        .clk, .rst_n,
        .restart(start && !abort),
        .run(busy && !abort),
        .cmp_out,
        .cmp_clk,
        .decision,
        .change
    );

    // The swapped decision is inverted, so both read "node above the reference" when true.
    assign past = cmp_swap ? (rising ? !decision : decision) : (rising ? decision : !decision);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code          <= '0;
            cmp_swap      <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            low           <= '0;
            high          <= '0;
            unfit         <= 1'b0;
            stuck         <= 1'b0;
            swapped       <= 1'b0;
            straight_past <= 1'b0;
            low_found     <= 1'b0;
            band          <= '0;
        end else if (abort) begin
            busy <= 1'b0;
            done <= 1'b0;
        end else if (start) begin
            code      <= '0;
            cmp_swap  <= 1'b0;
            busy      <= 1'b1;
            done      <= 1'b0;
            low       <= '0;
            high      <= '0;
            unfit     <= 1'b0;
            stuck     <= 1'b0;
            swapped   <= 1'b0;
            low_found <= 1'b0;
            band      <= '0;
        end else begin
            done <= 1'b0;
            if (change) begin
                if (!swapped) begin
                    // straight decision in, swap for the second
                    straight_past <= past;
                    cmp_swap      <= 1'b1;
                    swapped       <= 1'b1;
                end else begin
                    // both decisions in
                    cmp_swap <= 1'b0;
                    swapped  <= 1'b0;

                    if (straight_past != past) begin
                        band <= band + 1'b1;
                        // A good comparator can disagree at code 0 when the target sits
                        // there, so only the band's length marks a stuck one.
                        if (band >= (WIDTH+1)'(BAND_LIMIT))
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
