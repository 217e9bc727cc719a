`timescale 1ps / 1fs

module word_tb;

    localparam real HalfPeriod = 1.0e12 / 1.5e9 / 2.0;
    localparam int  Loads = 400;

    logic        ck1g5 = 1'b0;
    logic        ck750 = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  din_even = '0;
    logic [3:0]  din_odd = '0;
    logic [3:0]  din_err = '0;
    logic [15:0] word;
    logic [7:0]  err_word;

    // received bits and error bits of each deserialiser load, by ck1g5 edge
    logic [7:0]  sent_bits [Loads];
    logic [3:0]  sent_errors [Loads];
    int          edge_count = 0;
    int          words_checked = 0;
    int          failures = 0;

    rx_word dut (
        .ck1g5    (ck1g5),
        .ck750    (ck750),
        .rst1g5_n (rst_n),
        .rst750_n (rst_n),
        .din_even (din_even),
        .din_odd  (din_odd),
        .din_err  (din_err),
        .word     (word),
        .err_word (err_word)
    );

    initial begin
        forever begin
            #(HalfPeriod);
            ck1g5 = ~ck1g5;
            if (ck1g5) ck750 = ~ck750;
        end
    end

    int seed = 7;

    initial begin
        for (int m = 0; m < Loads; m++) begin
            sent_bits[m]   = 8'($random(seed));
            sent_errors[m] = 4'($random(seed));
        end
    end

    // load m is presented after ck1g5 edge m, the way deser4 drives its outputs
    always @(posedge ck1g5) begin
        edge_count++;
        #50;
        for (int i = 0; i < 4; i++) begin
            din_odd[i]  = sent_bits[edge_count][2*i];
            din_even[i] = sent_bits[edge_count][2*i+1];
        end
        din_err = sent_errors[edge_count];
    end

    // the word on shared edge n holds load n-3 in bits 7:0 and load n-2 in bits 15:8
    always @(posedge ck750) begin
        #100;
        if (rst_n && edge_count >= 8 && edge_count < Loads) begin
            logic [15:0] expected_word;
            logic [7:0]  expected_errors;
            expected_word   = {sent_bits[edge_count - 2], sent_bits[edge_count - 3]};
            expected_errors = {sent_errors[edge_count - 2], sent_errors[edge_count - 3]};
            if (word !== expected_word || err_word !== expected_errors) begin
                if (failures < 5) begin
                    $display("edge %0d: word %h err %h, expected %h %h", edge_count, word,
                             err_word, expected_word, expected_errors);
                end
                failures++;
            end
            words_checked++;
        end
    end

    initial begin
        #2000 rst_n = 1'b1;
        wait (edge_count == Loads - 1);
        $display("words_checked = %0d", words_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
