module latch_case (
    input  logic       enable,
    input  logic [3:0] data,
    output logic [3:0] held
);

    // deliberate latch: held keeps its value while enable is low
    always @(*) begin
        if (enable) held = data;
    end

endmodule
