`timescale 1ps / 1fs

module train_tb;

    localparam real HalfPeriod = 1.0e12 / 1.5e9 / 2.0;
    localparam int  ModePrbs = 0;
    localparam int  ModeOff = 1;
    localparam int  ModeRandom = 2;
    localparam int  ModeClustered = 3;
    localparam int  WordLimit = 40000;

    logic        ck1g5 = 1'b0;
    logic        ck750 = 1'b0;
    logic        rst_n;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    int          mode = ModePrbs;

    wire  [3:0]  din_even;
    wire  [3:0]  din_odd;
    wire  [3:0]  din_err;
    wire  [3:0]  ctle_code;
    wire  [5:0]  tap_code;
    wire  [5:0]  err_code;
    wire         idle;
    wire  [15:0] word;
    wire  [15:0] reg_rdata;

    int failures = 0;

    rx_logic dut (
        .ck1g5     (ck1g5),
        .ck750     (ck750),
        .rst_n     (rst_n),
        .din_even  (din_even),
        .din_odd   (din_odd),
        .din_err   (din_err),
        .ctle_code (ctle_code),
        .tap_code  (tap_code),
        .err_code  (err_code),
        .idle      (idle),
        .word      (word),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    lane_standin lane (
        .ck1g5     (ck1g5),
        .mode      (mode),
        .ctle_code (ctle_code),
        .tap_code  (tap_code),
        .err_code  (err_code),
        .idle      (idle),
        .din_even  (din_even),
        .din_odd   (din_odd),
        .din_err   (din_err)
    );

    initial begin
        forever begin
            #(HalfPeriod);
            ck1g5 = ~ck1g5;
            if (ck1g5) ck750 = ~ck750;
        end
    end

    task automatic write_register(input int address, input int value);
        @(negedge ck750);
        reg_addr  = 4'(address);
        reg_wdata = 16'(value);
        reg_we    = 1'b1;
        @(negedge ck750);
        reg_we    = 1'b0;
    endtask

    task automatic read_register(input int address, output int value);
        @(negedge ck750);
        reg_addr = 4'(address);
        #10 value = int'(reg_rdata);
    endtask

    task automatic expect_true(input string what, input bit condition);
        if (!condition) begin
            $display("failed: %0s", what);
            failures++;
        end
    endtask

    // expected tap and eye of the stand-in, from its own cursors
    function automatic int expected_tap(input int code);
        real ideal;
        ideal = lane.post_cursor(code) / lane.TapLsbMv;
        if (ideal < 0.0) return 0;
        return int'(ideal);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int expected_eye(input int code);
        real inner;
        inner = lane.main_cursor(code) - magnitude(lane.pre_cursor(code))
              - magnitude(lane.post_cursor(code) - lane.TapLsbMv * expected_tap(code))
              - magnitude(lane.second_post_cursor(code)) - magnitude(lane.third_post_cursor(code))
              - lane.noise_bound();
        return int'($floor(inner / lane.ThresholdLsbMv));
    endfunction

    initial begin
        int value;
        int words;
        int status;
        int codes;
        int taps [16];
        int eyes [16];
        int closed [16];
        int rails [16];
        int best;
        int best_score;
        int difference;
        int timeout;

        void'($value$plusargs("mode=%d", mode));
        if (!$value$plusargs("timeout=%d", timeout)) timeout = 512;

        #10 rst_n = 1'b0;
        repeat (4) @(posedge ck750);
        @(negedge ck750) rst_n = 1'b1;
        repeat (4) @(posedge ck750);

        // train from reset values, or with a shorter time-out
        if (timeout != 512) write_register(5, timeout);
        write_register(0, 16'h0003);
        words = 0;
        do begin
            @(posedge ck750);
            words++;
            read_register(1, status);
        end while ((status & 1) && words < WordLimit);

        read_register(1, status);
        read_register(3, codes);
        $display("training_words = %0d", words);
        $display("trained = %0d", (status >> 1) & 1);
        $display("failed = %0d", (status >> 2) & 1);
        $display("codes = %0d %0d %0d", codes & 15, (codes >> 4) & 63, (codes >> 10) & 63);
        $display("timeout = %0d", timeout);
        expect_true("training ends within 20000 words", words <= 20000);
        expect_true("training ends within its bound", words <= 17 * timeout + 12391);
        expect_true("codes register matches the outputs",
                    codes == {err_code, tap_code, ctle_code});

        for (int code = 0; code < 16; code++) begin
            write_register(7, code);
            read_register(8, value);
            taps[code]   = value & 63;
            eyes[code]   = (value >> 6) & 63;
            closed[code] = (value >> 12) & 1;
            rails[code]  = (value >> 13) & 1;
            $display("code %0d: tap %0d eye %0d closed %0d rail %0d, expected tap %0d eye %0d",
                     code, taps[code], eyes[code], closed[code], rails[code],
                     expected_tap(code), expected_eye(code));
        end

        case (mode)
            ModePrbs, ModeClustered: begin
                expect_true("trained", status == 16'b1010);
                best = -1;
                best_score = 0;
                for (int code = 0; code < 16; code++) begin
                    int score;
                    score = 16 * eyes[code] - 8 * taps[code];
                    if (!closed[code] && eyes[code] > 0 && (best < 0 || score > best_score)) begin
                        best = code;
                        best_score = score;
                    end
                    difference = taps[code] - expected_tap(code);
                    expect_true($sformatf("tap of code %0d within 2 LSB", code), difference >= -2 && difference <= 2);
                    difference = eyes[code] - expected_eye(code);
                    expect_true($sformatf("eye of code %0d within 2 LSB", code), difference >= -2 && difference <= 2);
                    expect_true($sformatf("code %0d open", code), !closed[code]);
                    if (lane.post_cursor(code) < -2.0 * lane.TapLsbMv) begin
                        expect_true($sformatf("tap of code %0d held at its rail", code), rails[code] == 1);
                    end
                end
                $display("best_code = %0d", best);
                expect_true("kept code scores best", ctle_code == best);
                difference = tap_code - expected_tap(ctle_code);
                expect_true("kept tap within 2 LSB", difference >= -2 && difference <= 2);

                read_register(4, value);
                $display("prbs_errors = %0d", value);
                expect_true("no PRBS errors after training", value == 0);

                // idle holds the codes and needs no retraining
                write_register(0, 16'h0005);
                expect_true("idle asserted", idle == 1'b1);
                repeat (200) begin
                    @(posedge ck750);
                    expect_true("codes held in idle", {err_code, tap_code, ctle_code} == codes);
                end
                write_register(0, 16'h0001);
                words = 0;
                do begin
                    @(posedge ck750);
                    words++;
                    read_register(1, status);
                end while (!(status & 8) && words < 1000);
                $display("idle_exit_words = %0d", words);
                expect_true("locked within 64 words of idle exit", words <= 64);
                repeat (500) @(posedge ck750);
                read_register(1, status);
                read_register(4, value);
                $display("idle_exit_errors = %0d", value);
                expect_true("still trained and not busy after idle", status == 16'b1010);
                expect_true("no errors after idle exit", value == 0);
                expect_true("codes unchanged after idle", {err_code, tap_code, ctle_code} == codes);
            end

            ModeOff: begin
                expect_true("failed with the transmitter off", (status & 7) == 3'b100);
                expect_true("codes at reset", codes == 0);
                for (int code = 0; code < 16; code++) begin
                    expect_true($sformatf("code %0d closed", code), closed[code] == 1);
                end
            end

            ModeRandom: begin
                expect_true("failed on data that is not PRBS7", (status & 7) == 3'b100);
                expect_true("codes at reset", codes == 0);
            end

            default: $fatal(1, "unknown mode %0d", mode);
        endcase

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
