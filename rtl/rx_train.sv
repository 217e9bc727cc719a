module rx_train (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        start,
    input  logic        idle,
    input  logic [15:0] word,
    input  logic [7:0]  err_word,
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
    localparam int ConvergeSteps = 16;
    localparam int DitherLsb     = 2;
    localparam int WindowWords   = 8;
    localparam int CheckWords    = 64;
    localparam int WakeWords     = 32;
    localparam logic signed [7:0] VoteLimit = 8'sd6;
    localparam logic [5:0] ThresholdStart = 6'd32;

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

    logic signed [7:0]  threshold_votes;
    logic signed [7:0]  tap_votes;
    logic [ConvergeSteps-1:0][5:0] threshold_history;
    logic [ConvergeSteps-1:0][5:0] tap_history;
    logic [4:0]         history_fill;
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

    // votes of one word, from the even bits decided 1
    logic signed [4:0]  word_threshold;
    logic signed [4:0]  word_tap;
    logic               word_below;
    logic [3:0]         word_seen;

    always_comb begin
        word_threshold = '0;
        word_tap       = '0;
        word_below     = 1'b0;
        for (int k = 0; k < 8; k++) begin
            if (word[2*k+1]) begin
                word_threshold = err_word[k] ? word_threshold + 5'sd1 : word_threshold - 5'sd1;
                word_tap       = (err_word[k] == word[2*k]) ? word_tap + 5'sd1 : word_tap - 5'sd1;
                word_below     = word_below | !err_word[k];
            end
        end
        word_seen = {|(word & 16'haaaa), |(~word & 16'haaaa), |(word & 16'h5555), |(~word & 16'h5555)};
    end

    // votes are integrated, and a code steps once its votes reach the limit
    logic signed [7:0]  threshold_total;
    logic signed [7:0]  tap_total;
    logic               threshold_step;
    logic               tap_step;
    logic [5:0]         threshold_next;
    logic [5:0]         tap_next;
    logic               rail_hit;

    always_comb begin
        threshold_total = threshold_votes + 8'(word_threshold);
        tap_total       = tap_votes + 8'(word_tap);
        threshold_step  = (threshold_total >= VoteLimit) || (threshold_total <= -VoteLimit);
        tap_step        = (tap_total >= VoteLimit) || (tap_total <= -VoteLimit);
        threshold_next  = err_code;
        tap_next        = tap_code;
        rail_hit        = 1'b0;

        if (threshold_total >= VoteLimit) begin
            if (err_code == 6'd63) rail_hit = 1'b1;
            else threshold_next = err_code + 6'd1;
        end else if (threshold_total <= -VoteLimit) begin
            if (err_code == 6'd0) rail_hit = 1'b1;
            else threshold_next = err_code - 6'd1;
        end

        if (tap_total >= VoteLimit) begin
            if (tap_code == 6'd63) rail_hit = 1'b1;
            else tap_next = tap_code + 6'd1;
        end else if (tap_total <= -VoteLimit) begin
            if (tap_code == 6'd0) rail_hit = 1'b1;
            else tap_next = tap_code - 6'd1;
        end
    end

    // range of the last steps, as trees to keep the paths short
    function automatic logic [5:0] window_low(input logic [ConvergeSteps-1:0][5:0] values);
        logic [ConvergeSteps-1:0][5:0] low;
        low = values;
        for (int width = ConvergeSteps / 2; width >= 1; width = width / 2) begin
            for (int i = 0; i < width; i++) begin
                low[i] = (low[2*i] < low[2*i+1]) ? low[2*i] : low[2*i+1];
            end
        end
        return low[0];
    endfunction

    function automatic logic [5:0] window_high(input logic [ConvergeSteps-1:0][5:0] values);
        logic [ConvergeSteps-1:0][5:0] high;
        high = values;
        for (int width = ConvergeSteps / 2; width >= 1; width = width / 2) begin
            for (int i = 0; i < width; i++) begin
                high[i] = (high[2*i] > high[2*i+1]) ? high[2*i] : high[2*i+1];
            end
        end
        return high[0];
    endfunction

    // dither within DitherLsb, and at most 1 LSB between the oldest and newest step
    function automatic logic settled(input logic [ConvergeSteps-1:0][5:0] values,
                                     input logic [5:0] low, input logic [5:0] high);
        logic [5:0] newest;
        logic [5:0] oldest;
        newest = values[0];
        oldest = values[ConvergeSteps-1];
        return (high - low <= 6'(DitherLsb))
               && ((newest > oldest) ? (newest - oldest <= 6'd1) : (oldest - newest <= 6'd1));
    endfunction

    logic [5:0]         threshold_low;
    logic [5:0]         threshold_high;
    logic [5:0]         tap_low;
    logic [5:0]         tap_high;
    logic [5:0]         threshold_middle;
    logic [5:0]         tap_middle;
    logic               converged;
    logic               adapt_over;

    assign threshold_low    = window_low(threshold_history);
    assign threshold_high   = window_high(threshold_history);
    assign tap_low          = window_low(tap_history);
    assign tap_high         = window_high(tap_history);
    assign threshold_middle = threshold_low + ((threshold_high - threshold_low + 6'd1) >> 1);
    assign tap_middle       = tap_low + ((tap_high - tap_low + 6'd1) >> 1);

    assign converged  = (int'(history_fill) == ConvergeSteps)
                        && settled(threshold_history, threshold_low, threshold_high)
                        && settled(tap_history, tap_low, tap_high);
    assign adapt_over = converged || (code_words >= timeout);

    // score in sixteenths of a threshold code
    logic               closed;
    logic               open_eye;
    logic [13:0]        tap_cost;
    logic signed [16:0] score;

    assign closed   = !((&adapt_seen) && (&window_seen));
    assign open_eye = (eye != 6'd0) && !closed;
    assign tap_cost = tap_share * tap_code;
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
            threshold_history <= '0;
            tap_history       <= '0;
            history_fill      <= '0;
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
                history_fill    <= '0;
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
                count       <= '0;
                window_seen <= '0;

            end else begin
                case (state)
                    Adapt: begin
                        if (adapt_over) begin
                            count       <= '0;
                            window_seen <= '0;

                            // a converged loop ends in the middle of its dither
                            if (converged) begin
                                err_code <= threshold_middle;
                                tap_code <= tap_middle;
                            end

                            if (final_pass) begin
                                state <= Check;
                            end else begin
                                state             <= Search;
                                trained_threshold <= converged ? threshold_middle : err_code;
                            end

                        end else begin
                            if (code_words != 16'hffff) code_words <= code_words + 16'd1;

                            if (int'(count) < SettleWords) begin
                                count <= count + 8'd1;
                            end else if (int'(count) < SettleWords + BlockWords - 1) begin
                                count           <= count + 8'd1;
                                threshold_votes <= threshold_total;
                                tap_votes       <= tap_total;
                                adapt_seen      <= adapt_seen | word_seen;
                            end else begin
                                count           <= '0;
                                threshold_votes <= threshold_step ? '0 : threshold_total;
                                tap_votes       <= tap_step ? '0 : tap_total;
                                adapt_seen      <= adapt_seen | word_seen;
                                err_code        <= threshold_next;
                                tap_code        <= tap_next;
                                rail            <= rail | rail_hit;

                                threshold_history <= {threshold_history[ConvergeSteps-2:0], threshold_next};
                                tap_history       <= {tap_history[ConvergeSteps-2:0], tap_next};
                                if (int'(history_fill) < ConvergeSteps) history_fill <= history_fill + 5'd1;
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
                        history_fill    <= '0;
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
                            state      <= Adapt;
                            final_pass <= 1'b1;
                            ctle_code  <= best_code;
                            tap_code   <= result_tap[best_code];
                            err_code   <= result_threshold[best_code];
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
