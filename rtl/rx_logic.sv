module rx_logic (
    input  logic        ck1g5,
    input  logic        ck750,
    input  logic        rst_n,
    input  logic [3:0]  din_even,
    input  logic [3:0]  din_odd,
    input  logic [3:0]  din_err,
    output logic [3:0]  ctle_code,
    output logic [5:0]  tap_code,
    output logic [5:0]  err_code,
    output logic        idle,
    output logic [15:0] word,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    logic        rst1g5_n;
    logic        rst750_n;
    logic signed [4:0] threshold_vote;
    logic signed [4:0] tap_vote;
    logic        vote_below;
    logic [3:0]  vote_seen;

    logic        enable;
    logic        start;
    logic        manual;
    logic        prbs_clear_reg;
    logic        prbs_clear_train;
    logic [15:0] manual_codes;
    logic [15:0] timeout;
    logic [7:0]  tap_share;
    logic [3:0]  result_select;
    logic [13:0] result;

    logic        busy;
    logic        trained;
    logic        failed;
    logic        prbs_locked;
    logic [15:0] prbs_errors;

    logic [3:0]  train_ctle;
    logic [5:0]  train_tap;
    logic [5:0]  train_err;
    logic [15:0] codes;

    // reset release, one synchroniser per clock
    rx_reset_sync sync1g5 (
        .clk        (ck1g5),
        .rst_n      (rst_n),
        .rst_sync_n (rst1g5_n)
    );

    rx_reset_sync sync750 (
        .clk        (ck750),
        .rst_n      (rst_n),
        .rst_sync_n (rst750_n)
    );

    // words
    rx_word word_stage (
        .ck1g5    (ck1g5),
        .ck750    (ck750),
        .rst1g5_n (rst1g5_n),
        .rst750_n (rst750_n),
        .din_even (din_even),
        .din_odd  (din_odd),
        .din_err  (din_err),
        .word     (word),
        // the error word serves the replay of the error path; training counts its own votes
        /* verilator lint_off PINCONNECTEMPTY */
        .err_word ()
        /* verilator lint_on PINCONNECTEMPTY */
    );

    // training votes, aligned with the word
    rx_votes votes (
        .ck1g5          (ck1g5),
        .ck750          (ck750),
        .rst1g5_n       (rst1g5_n),
        .rst750_n       (rst750_n),
        .din_even       (din_even),
        .din_odd        (din_odd),
        .din_err        (din_err),
        .threshold_vote (threshold_vote),
        .tap_vote       (tap_vote),
        .below          (vote_below),
        .seen           (vote_seen)
    );

    // checker
    rx_prbs7 prbs_checker (
        .clk    (ck750),
        .rst_n  (rst750_n),
        .hold   (idle),
        .clear  (prbs_clear_reg || prbs_clear_train),
        .word   (word),
        .locked (prbs_locked),
        .errors (prbs_errors)
    );

    // registers
    rx_regs registers (
        .clk           (ck750),
        .rst_n         (rst750_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .busy          (busy),
        .trained       (trained),
        .failed        (failed),
        .prbs_locked   (prbs_locked),
        .codes         (codes),
        .prbs_errors   (prbs_errors),
        .result        (result),
        .enable        (enable),
        .start         (start),
        .idle          (idle),
        .manual        (manual),
        .prbs_clear    (prbs_clear_reg),
        .manual_codes  (manual_codes),
        .timeout       (timeout),
        .tap_share     (tap_share),
        .result_select (result_select)
    );

    // training
    rx_train sequencer (
        .clk           (ck750),
        .rst_n         (rst750_n),
        .run           (enable && !manual),
        .start         (start),
        .idle          (idle),
        .word_threshold (threshold_vote),
        .word_tap       (tap_vote),
        .word_below     (vote_below),
        .word_seen      (vote_seen),
        .timeout       (timeout),
        .tap_share     (tap_share),
        .result_select (result_select),
        .prbs_locked   (prbs_locked),
        .prbs_errors   (prbs_errors),
        .prbs_clear    (prbs_clear_train),
        .ctle_code     (train_ctle),
        .tap_code      (train_tap),
        .err_code      (train_err),
        .busy          (busy),
        .trained       (trained),
        .failed        (failed),
        .result        (result)
    );

    // codes to the lane, registered so that the DAC inputs never glitch
    always_ff @(posedge ck750 or negedge rst750_n) begin
        if (!rst750_n) begin
            codes <= '0;
        end else if (manual) begin
            codes <= manual_codes;
        end else begin
            codes <= {train_err, train_tap, train_ctle};
        end
    end

    assign ctle_code = codes[3:0];
    assign tap_code  = codes[9:4];
    assign err_code  = codes[15:10];

endmodule
