module rx_word (
    input  logic        ck1g5,
    input  logic        ck750,
    input  logic        rst1g5_n,
    input  logic        rst750_n,
    input  logic [3:0]  din_even,
    input  logic [3:0]  din_odd,
    input  logic [3:0]  din_err,
    output logic [15:0] word,
    output logic [7:0]  err_word
);

    logic [7:0]  capture;
    logic [15:0] data_pair;
    logic [7:0]  err_pair;

    // received order: odd q0, even q0, odd q1, even q1, ...
    always_comb begin
        for (int i = 0; i < 4; i++) begin
            capture[2*i]   = din_odd[i];
            capture[2*i+1] = din_even[i];
        end
    end

    // newest capture enters the upper half
    always_ff @(posedge ck1g5 or negedge rst1g5_n) begin
        if (!rst1g5_n) begin
            data_pair <= '0;
            err_pair  <= '0;
        end else begin
            data_pair <= {capture, data_pair[15:8]};
            err_pair  <= {din_err, err_pair[7:4]};
        end
    end

    // ck750 is ck1g5 divided by two and rises with every second ck1g5 edge, so
    // the pair registers are read here as an ordinary synchronous path: a full
    // ck1g5 period of setup and the usual same-edge hold check. No synchroniser
    // is needed. The capture made on a shared edge lands in bits 7:0.
    always_ff @(posedge ck750 or negedge rst750_n) begin
        if (!rst750_n) begin
            word     <= '0;
            err_word <= '0;
        end else begin
            word     <= data_pair;
            err_word <= err_pair;
        end
    end

endmodule
