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
    logic [6:0]  state;
    logic [1:0]  clean_count;
    logic [22:0] received;
    logic [22:0] predicted;
    logic [15:0] syndrome;
    logic [15:0] mismatch;
    logic [4:0]  mismatch_count;
    logic [16:0] error_sum;
    logic        clean;

    // x^7 + x^6 + 1: a[n] = a[n-6] ^ a[n-7], oldest bit at index 0
    always_comb begin
        received  = {word, history};
        predicted = {16'b0, state};
        for (int i = 0; i < 16; i++) begin
            predicted[i+7] = predicted[i+1] ^ predicted[i];
        end

        mismatch_count = '0;
        for (int i = 0; i < 16; i++) begin
            syndrome[i]    = received[i+7] ^ received[i+1] ^ received[i];
            mismatch[i]    = word[i] ^ predicted[i+7];
            mismatch_count = mismatch_count + 5'(mismatch[i]);
        end

        // all-zero data satisfies the recurrence, so it is refused here
        clean     = (syndrome == '0) && (word != '0);
        error_sum = {1'b0, errors} + 17'(mismatch_count);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= '0;
            state       <= '0;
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
                state  <= predicted[22:16];
                errors <= error_sum[16] ? 16'hffff : error_sum[15:0];
                if (int'(mismatch_count) >= LossBits) locked <= 1'b0;
            end else if (clean) begin
                if (int'(clean_count) == LockWords - 1) begin
                    locked      <= 1'b1;
                    state       <= word[15:9];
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
