// Enable latch kept on purpose, so the synthesis test shows that it finds one.
module latch_example (
    input  logic       enable,
    input  logic [3:0] value,
    output logic [3:0] held
);

    always @* begin
        if (enable)
            held = value;
    end

endmodule
