`timescale 1ps / 1fs

module prbs_tb;

    localparam int Period = 127;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        hold = 1'b0;
    logic        clear = 1'b0;
    logic [15:0] word = '0;
    logic        locked;
    logic [15:0] errors;

    // 127 words of PRBS7 hold exactly 16 sequence periods
    logic [15:0] sequence_words [Period];
    int          position = 0;
    int          failures = 0;

    rx_prbs7 dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .hold   (hold),
        .clear  (clear),
        .word   (word),
        .locked (locked),
        .errors (errors)
    );

    always #667 clk = ~clk;

    // one word every clock and no gaps, so the sequence stays continuous
    task automatic send(input logic [15:0] flip);
        @(negedge clk);
        word = sequence_words[position] ^ flip;
        position = (position + 1) % Period;
        @(posedge clk);
        #1;
    endtask

    task automatic send_fixed(input logic [15:0] value);
        @(negedge clk);
        word = value;
        @(posedge clk);
        #1;
    endtask

    task automatic expect_value(input string name, input int value, input int expected);
        $display("%0s = %0d", name, value);
        if (value != expected) begin
            $display("  expected %0d", expected);
            failures++;
        end
    endtask

    initial begin
        string path;
        int    lock_words;
        int    unlocked_words;
        int    decreased;
        logic [15:0] last;

        if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words file");
        $readmemh(path, sequence_words);
        if ($isunknown(sequence_words[Period - 1])) $fatal(1, "short +words file");

        #3000 rst_n = 1'b1;

        // lock on the sequence
        lock_words = 0;
        while (!locked && lock_words < 20) begin
            send('0);
            lock_words++;
        end
        expect_value("lock_words", lock_words, 3);
        for (int i = 0; i < 300; i++) send('0);
        expect_value("clean_errors", errors, 0);
        expect_value("clean_locked", locked, 1);

        // single errors each count once
        foreach (sequence_words[i]) begin
            if (i == 0 || i == 17 || i == 40 || i == 63 || i == 90) send(16'h0001 << (i % 16));
            else send('0);
        end
        expect_value("injected_errors", errors, 5);
        expect_value("injected_locked", locked, 1);

        // a garbled word drops lock, and the sequence locks again
        send(16'h0ff0);
        expect_value("garbled_locked", locked, 0);
        for (int i = 0; i < 4; i++) send('0);
        expect_value("relocked", locked, 1);

        // clear
        clear = 1'b1;
        send('0);
        clear = 1'b0;
        expect_value("cleared_errors", errors, 0);

        // all zeros, all ones and the inverted sequence never lock
        unlocked_words = 0;
        for (int i = 0; i < 100; i++) begin
            send_fixed('0);
            if (!locked) unlocked_words++;
        end
        expect_value("zero_unlocked_words", unlocked_words, 100);
        expect_value("zero_errors", errors, 0);

        unlocked_words = 0;
        for (int i = 0; i < 100; i++) begin
            send_fixed('1);
            if (!locked) unlocked_words++;
        end
        expect_value("one_unlocked_words", unlocked_words, 100);

        unlocked_words = 0;
        for (int i = 0; i < 300; i++) begin
            send(16'hffff);
            if (!locked) unlocked_words++;
        end
        expect_value("inverted_unlocked_words", unlocked_words, 300);

        // hold keeps the checker unlocked and counting nothing
        hold = 1'b1;
        for (int i = 0; i < 20; i++) send(16'h0100);
        expect_value("hold_locked", locked, 0);
        expect_value("hold_errors", errors, 0);
        hold = 1'b0;

        // seven errors a word keep lock and run the count to its ceiling
        for (int i = 0; i < 4; i++) send('0);
        decreased = 0;
        last = errors;
        for (int i = 0; i < 9500; i++) begin
            send(16'h8421 | 16'h0a10);
            if (errors < last) decreased++;
            last = errors;
        end
        expect_value("saturated_errors", errors, 65535);
        expect_value("saturated_locked", locked, 1);
        expect_value("count_decreases", decreased, 0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
