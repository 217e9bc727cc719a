module rx_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        start,
    input  logic        idle,
    input  logic signed [4:0] word_threshold,
    input  logic signed [4:0] word_tap,
    input  logic        word_below,
    input  logic [3:0]  word_seen,
    input  logic [15:0] timeout,
    input  logic [7:0]  tap_share,
    input  logic [3:0]  result_select,
    input  logic        prbs_locked,
    input  logic [15:0] prbs_errors,
    output logic        prbs_clear,
    output logic [3:0]  ctle_code,
    output logic [5:0]  tap_code,
    output logic [5:0]  err_code,
    output logic        busy,
    output logic        trained,
    output logic        failed,
    output logic [13:0] result
);

    // A code written on one word clock is first seen in full by the word four
    // word clocks later (code register, deserialiser, word stage), so the
    // SettleWords words after every change of codes are not used.
    localparam int SettleWords   = 4;
    localparam int BlockWords    = 3;
    localparam int WindowWords   = 8;
    localparam int CheckWords    = 64;
    localparam int WakeWords     = 32;
    localparam logic signed [8:0] VoteLimit = 9'sd6;
    localparam logic [5:0] ThresholdStart = 6'd32;
    localparam logic [1:0] CoarseGear = 2'd2;

    // Sixteen words hold 128 even bits, which visit every bit of the PRBS7
    // period (127 is odd), so a fine block sums the votes of every pattern and
    // is free of the pattern noise of a short block.
    localparam int FineWords = 16;
    localparam logic signed [8:0] FineLimit = 9'sd1;
    localparam logic [1:0] QuietBlocks = 2'd2;

    typedef enum logic [2:0] {
        Rest,
        Adapt,
        Search,
        Store,
        Select,
        Check
    } state_t;

    state_t             state;
    logic [7:0]         count;
    logic [15:0]        code_words;
    logic               final_pass;
    logic [5:0]         wake;
    logic               hold;

    logic signed [8:0]  threshold_votes;
    logic signed [8:0]  tap_votes;
    logic [1:0]         threshold_gear;
    logic [1:0]         tap_gear;
    logic               threshold_down;
    logic               tap_down;
    logic               threshold_moved;
    logic               tap_moved;
    logic               fine;
    logic [1:0]         quiet;
    logic [5:0]         threshold_before;
    logic [5:0]         tap_before;
    logic [7:0]         threshold_before_size;
    logic [7:0]         tap_before_size;
    logic [3:0]         adapt_seen;
    logic [3:0]         window_seen;
    logic               rail;
    logic [5:0]         trained_threshold;
    logic [5:0]         eye;

    logic [5:0]         result_tap [16];
    logic [5:0]         result_eye [16];
    logic               result_closed [16];
    logic               result_rail [16];
    logic [5:0]         result_threshold [16];
    logic               best_valid;
    logic [3:0]         best_code;
    logic signed [16:0] best_score;

    // one step of a code, clamped to its range
    function automatic logic [5:0] stepped(input logic [5:0] code, input logic down, input logic [1:0] gear);
        logic [6:0] size;
        size = 7'd1 << gear;
        if (down) return (7'(code) > size) ? code - 6'(size) : 6'd0;
        return (7'(code) + size < 7'd63) ? code + 6'(size) : 6'd63;
    endfunction

    // every step a code can take, by direction and turn, formed from the
    // registers alone so that the votes only select one
    logic [5:0] threshold_steps [4];
    logic [5:0] tap_steps [4];

    always_comb begin
        for (int down = 0; down < 2; down++) begin
            threshold_steps[2*down]   = stepped(err_code, down[0], threshold_gear);
            threshold_steps[2*down+1] = stepped(err_code, down[0], threshold_gear == '0 ? threshold_gear : threshold_gear - 2'd1);
            tap_steps[2*down]         = stepped(tap_code, down[0], tap_gear);
            tap_steps[2*down+1]       = stepped(tap_code, down[0], tap_gear == '0 ? tap_gear : tap_gear - 2'd1);
        end
    end

    // A step against the previous one, or one held at a rail, is a turn and
    // halves the step. Once both steps are 1 LSB the blocks are fine ones.
    logic signed [8:0]  threshold_total;
    logic signed [8:0]  tap_total;
    logic signed [8:0]  limit;
    logic               threshold_ask;
    logic               tap_ask;
    logic               threshold_ask_down;
    logic               tap_ask_down;
    logic               threshold_held;
    logic               tap_held;
    logic               threshold_turn;
    logic               tap_turn;
    logic [1:0]         threshold_gear_next;
    logic [1:0]         tap_gear_next;
    logic [5:0]         threshold_next;
    logic [5:0]         tap_next;
    logic               codes_move;
    logic               block_quiet;
    logic               block_end;
    logic [7:0]         threshold_size;
    logic [7:0]         tap_size;
    logic               converging;
    logic [5:0]         threshold_final;
    logic [5:0]         tap_final;

    always_comb begin
        threshold_total    = threshold_votes + 9'(word_threshold);
        tap_total          = tap_votes + 9'(word_tap);
        limit              = fine ? FineLimit : VoteLimit;
        threshold_ask      = (threshold_total >= limit) || (threshold_total <= -limit);
        tap_ask            = (tap_total >= limit) || (tap_total <= -limit);
        threshold_ask_down = threshold_total < 0;
        tap_ask_down       = tap_total < 0;

        threshold_held = threshold_ask && (threshold_ask_down ? err_code == 6'd0 : err_code == 6'd63);
        tap_held       = tap_ask && (tap_ask_down ? tap_code == 6'd0 : tap_code == 6'd63);
        threshold_turn = threshold_ask
                         && (threshold_held || (threshold_moved && threshold_ask_down != threshold_down));
        tap_turn       = tap_ask && (tap_held || (tap_moved && tap_ask_down != tap_down));

        threshold_gear_next = (threshold_turn && threshold_gear != '0) ? threshold_gear - 2'd1 : threshold_gear;
        tap_gear_next       = (tap_turn && tap_gear != '0) ? tap_gear - 2'd1 : tap_gear;
        threshold_next      = threshold_ask ? threshold_steps[{threshold_ask_down, threshold_turn}] : err_code;
        tap_next            = tap_ask ? tap_steps[{tap_ask_down, tap_turn}] : tap_code;
        codes_move          = (threshold_ask && !threshold_held) || (tap_ask && !tap_held);

        // a fine block is quiet when neither code carries on in its direction
        block_quiet = (!threshold_ask || threshold_turn) && (!tap_ask || tap_turn);
        block_end   = int'(count) == SettleWords + (fine ? FineWords : BlockWords) - 1;
        converging  = fine && block_quiet && (quiet == QuietBlocks - 2'd1);

        // of the codes of the last two blocks, each loop keeps the one with the
        // smaller vote sum, which lies nearer its balance point
        threshold_size  = 8'(threshold_total < 0 ? -threshold_total : threshold_total);
        tap_size        = 8'(tap_total < 0 ? -tap_total : tap_total);
        threshold_final = (threshold_size <= threshold_before_size) ? err_code : threshold_before;
        tap_final       = (tap_size <= tap_before_size) ? tap_code : tap_before;
    end

    logic               converged;
    logic               adapt_over;

    assign converged  = quiet == QuietBlocks;
    assign adapt_over = converged || (code_words >= timeout);

    // score in sixteenths of a threshold code
    logic               closed;
    logic               open_eye;
    logic [13:0]        tap_cost;
    logic signed [16:0] score;

    assign closed   = !((&adapt_seen) && (&window_seen));
    assign open_eye = (eye != 6'd0) && !closed;
    // the cost is registered, because the product did not fit in a word clock
    // ahead of the comparison; the tap is steady for the whole eye search
    // before a code is scored
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tap_cost <= '0;
        else        tap_cost <= tap_share * tap_code;
    end
    assign score    = $signed({7'b0, eye, 4'b0}) - $signed({3'b0, tap_cost});

    assign result = {result_rail[result_select], result_closed[result_select],
                     result_eye[result_select], result_tap[result_select]};

    // wake after idle
    assign hold = idle || (wake != '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake <= '0;
        end else if (idle) begin
            wake <= 6'(WakeWords);
        end else if (wake != '0) begin
            wake <= wake - 6'd1;
        end
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= Rest;
            count             <= '0;
            code_words        <= '0;
            final_pass        <= 1'b0;
            threshold_votes   <= '0;
            tap_votes         <= '0;
            threshold_gear    <= '0;
            tap_gear          <= '0;
            threshold_down    <= 1'b0;
            tap_down          <= 1'b0;
            threshold_moved   <= 1'b0;
            tap_moved         <= 1'b0;
            fine              <= 1'b0;
            quiet             <= '0;
            threshold_before  <= '0;
            tap_before        <= '0;
            adapt_seen        <= '0;
            window_seen       <= '0;
            rail              <= 1'b0;
            trained_threshold <= '0;
            eye               <= '0;
            best_valid        <= 1'b0;
            best_code         <= '0;
            best_score        <= '0;
            ctle_code         <= '0;
            tap_code          <= '0;
            err_code          <= '0;
            busy              <= 1'b0;
            trained           <= 1'b0;
            failed            <= 1'b0;
            prbs_clear        <= 1'b0;

            threshold_before_size <= '0;
            tap_before_size       <= '0;
            for (int i = 0; i < 16; i++) begin
                result_tap[i]       <= '0;
                result_eye[i]       <= '0;
                result_closed[i]    <= 1'b0;
                result_rail[i]      <= 1'b0;
                result_threshold[i] <= '0;
            end
        end else begin
            prbs_clear <= 1'b0;

            if (start && run) begin
                state           <= Adapt;
                count           <= '0;
                code_words      <= '0;
                final_pass      <= 1'b0;
                threshold_votes <= '0;
                tap_votes       <= '0;
                threshold_gear  <= CoarseGear;
                tap_gear        <= CoarseGear;
                threshold_moved <= 1'b0;
                tap_moved       <= 1'b0;
                fine            <= 1'b0;
                quiet           <= '0;
                adapt_seen      <= '0;
                rail            <= 1'b0;
                best_valid      <= 1'b0;
                ctle_code       <= '0;
                tap_code        <= '0;
                err_code        <= ThresholdStart;
                busy            <= 1'b1;
                trained         <= 1'b0;
                failed          <= 1'b0;
                for (int i = 0; i < 16; i++) begin
                    result_tap[i]       <= '0;
                    result_eye[i]       <= '0;
                    result_closed[i]    <= 1'b0;
                    result_rail[i]      <= 1'b0;
                    result_threshold[i] <= '0;
                end

            end else if (busy && !run) begin
                state     <= Rest;
                busy      <= 1'b0;
                ctle_code <= '0;
                tap_code  <= '0;
                err_code  <= '0;

            end else if (busy && hold) begin
                // the lane is gated or waking, so the step in hand starts over
                count           <= '0;
                window_seen     <= '0;
                threshold_votes <= '0;
                tap_votes       <= '0;

            end else begin
                case (state)
                    Adapt: begin
                        if (adapt_over) begin
                            count       <= '0;
                            window_seen <= '0;

                            if (final_pass) begin
                                state <= Check;
                            end else begin
                                state             <= Search;
                                trained_threshold <= err_code;
                            end

                        end else begin
                            if (code_words != 16'hffff) code_words <= code_words + 16'd1;

                            if (int'(count) < SettleWords) begin
                                count <= count + 8'd1;
                            end else if (!block_end) begin
                                count           <= count + 8'd1;
                                threshold_votes <= threshold_total;
                                tap_votes       <= tap_total;
                                adapt_seen      <= adapt_seen | word_seen;
                            end else begin
                                // settle again only after a change of codes
                                count      <= codes_move ? 8'd0 : 8'(SettleWords);
                                adapt_seen <= adapt_seen | word_seen;
                                err_code   <= threshold_next;
                                tap_code   <= tap_next;
                                rail       <= rail | threshold_held | tap_held;

                                threshold_votes <= (fine || threshold_ask) ? '0 : threshold_total;
                                tap_votes       <= (fine || tap_ask) ? '0 : tap_total;
                                threshold_gear  <= threshold_gear_next;
                                tap_gear        <= tap_gear_next;
                                if (threshold_ask) begin
                                    threshold_down  <= threshold_ask_down;
                                    threshold_moved <= 1'b1;
                                end
                                if (tap_ask) begin
                                    tap_down  <= tap_ask_down;
                                    tap_moved <= 1'b1;
                                end

                                if (fine) begin
                                    quiet                 <= block_quiet ? quiet + 2'd1 : '0;
                                    threshold_before      <= err_code;
                                    tap_before            <= tap_code;
                                    threshold_before_size <= threshold_size;
                                    tap_before_size       <= tap_size;
                                    if (converging) begin
                                        err_code <= threshold_final;
                                        tap_code <= tap_final;
                                    end
                                end else if (threshold_gear_next == '0 && tap_gear_next == '0) begin
                                    fine            <= 1'b1;
                                    threshold_votes <= '0;
                                    tap_votes       <= '0;
                                end
                            end
                        end
                    end

                    // largest threshold with no even 1 below it over a window
                    Search: begin
                        if (int'(count) < SettleWords) begin
                            count <= count + 8'd1;
                        end else if (word_below) begin
                            count       <= '0;
                            window_seen <= '0;
                            if (err_code == 6'd0) begin
                                eye   <= '0;
                                state <= Store;
                            end else begin
                                err_code <= err_code - 6'd1;
                            end
                        end else begin
                            window_seen <= window_seen | word_seen;
                            if (int'(count) == SettleWords + WindowWords - 1) begin
                                eye   <= err_code;
                                state <= Store;
                            end else begin
                                count <= count + 8'd1;
                            end
                        end
                    end

                    Store: begin
                        result_tap[ctle_code]       <= tap_code;
                        result_eye[ctle_code]       <= eye;
                        result_closed[ctle_code]    <= closed;
                        result_rail[ctle_code]      <= rail;
                        result_threshold[ctle_code] <= trained_threshold;
                        err_code                    <= trained_threshold;

                        if (open_eye && (!best_valid || score > best_score)) begin
                            best_valid <= 1'b1;
                            best_code  <= ctle_code;
                            best_score <= score;
                        end

                        count           <= '0;
                        code_words      <= '0;
                        threshold_votes <= '0;
                        tap_votes       <= '0;
                        threshold_gear  <= CoarseGear;
                        tap_gear        <= CoarseGear;
                        threshold_moved <= 1'b0;
                        tap_moved       <= 1'b0;
                        fine            <= 1'b0;
                        quiet           <= '0;
                        adapt_seen      <= '0;
                        rail            <= 1'b0;
                        if (ctle_code == 4'd15) begin
                            state <= Select;
                        end else begin
                            state     <= Adapt;
                            ctle_code <= ctle_code + 4'd1;
                        end
                    end

                    Select: begin
                        if (best_valid) begin
                            // the kept code restarts from its trained codes, at 1 LSB
                            state          <= Adapt;
                            final_pass     <= 1'b1;
                            threshold_gear <= '0;
                            tap_gear       <= '0;
                            fine           <= 1'b1;
                            ctle_code      <= best_code;
                            tap_code       <= result_tap[best_code];
                            err_code       <= result_threshold[best_code];
                        end else begin
                            state     <= Rest;
                            busy      <= 1'b0;
                            failed    <= 1'b1;
                            ctle_code <= '0;
                            tap_code  <= '0;
                            err_code  <= '0;
                        end
                    end

                    // clear the checker once the codes have settled, then run it
                    Check: begin
                        count <= count + 8'd1;
                        if (int'(count) == SettleWords - 1) prbs_clear <= 1'b1;
                        if (int'(count) == SettleWords + CheckWords) begin
                            state <= Rest;
                            busy  <= 1'b0;
                            if (prbs_locked && prbs_errors == '0) begin
                                trained <= 1'b1;
                            end else begin
                                failed    <= 1'b1;
                                ctle_code <= '0;
                                tap_code  <= '0;
                                err_code  <= '0;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
