module rx_prbs7 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic        clear,
    input  logic [15:0] word,
    output logic        locked,
    output logic [15:0] errors
);

    // two clean words to lock, half a word of mismatches to drop it
    localparam int LockWords = 2;
    localparam int LossBits  = 8;

    logic [6:0]  history;
    logic [15:0] expected;
    logic [1:0]  clean_count;
    logic [22:0] received;
    logic [15:0] syndrome;
    logic [15:0] mismatch;
    logic [4:0]  mismatch_count;
    logic [8:0]  low_sum;
    logic [7:0]  high_up;
    logic [15:0] error_next;
    logic        clean;

    // counted as a tree, because a serial count did not fit in a word clock at the slow corner
    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [1:0] twos [8];
        logic [2:0] fours [4];
        logic [3:0] eights [2];
        for (int i = 0; i < 8; i++) twos[i] = 2'(bits[2*i]) + 2'(bits[2*i+1]);
        for (int i = 0; i < 4; i++) fours[i] = 3'(twos[2*i]) + 3'(twos[2*i+1]);
        for (int i = 0; i < 2; i++) eights[i] = 4'(fours[2*i]) + 4'(fours[2*i+1]);
        return 5'(eights[0]) + 5'(eights[1]);
    endfunction

    // x^7 + x^6 + 1: a[n] = a[n-6] ^ a[n-7], oldest bit at index 0
    function automatic logic [15:0] following(input logic [6:0] last);
        logic [22:0] bits;
        bits = {16'b0, last};
        for (int i = 0; i < 16; i++) bits[i+7] = bits[i+1] ^ bits[i];
        return bits[22:7];
    endfunction

    // The word expected next is kept in a register, one word ahead, so that
    // the mismatch count starts from a register at the slow corner.
    always_comb begin
        received = {word, history};
        for (int i = 0; i < 16; i++) begin
            syndrome[i] = received[i+7] ^ received[i+1] ^ received[i];
            mismatch[i] = word[i] ^ expected[i];
        end
        mismatch_count = ones(mismatch);

        // all-zero data satisfies the recurrence, so it is refused here
        clean     = (syndrome == '0) && (word != '0);
        // carry-select: the upper byte's increment is formed from the register
        // alone, and the saturated count is 16'hffff
        low_sum    = {1'b0, errors[7:0]} + 9'(mismatch_count);
        high_up    = errors[15:8] + 8'd1;
        error_next = !low_sum[8] ? {errors[15:8], low_sum[7:0]}
                   : (&errors[15:8]) ? 16'hffff : {high_up, low_sum[7:0]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            expected    <= '0;
            clean_count <= '0;
            locked      <= 1'b0;
            errors      <= '0;
        end else begin
            history <= word[15:9];

            if (clear || hold) begin
                locked      <= 1'b0;
                clean_count <= '0;
                if (clear) errors <= '0;
            end else if (locked) begin
                // run on the prediction so that one error counts once
                expected <= following(expected[15:9]);
                errors <= error_next;
                if (int'(mismatch_count) >= LossBits) locked <= 1'b0;
            end else if (clean) begin
                if (int'(clean_count) == LockWords - 1) begin
                    locked      <= 1'b1;
                    expected    <= following(word[15:9]);
                    clean_count <= '0;
                end else begin
                    clean_count <= clean_count + 2'd1;
                end
            end else begin
                clean_count <= '0;
            end
        end
    end

endmodule
