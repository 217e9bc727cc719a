module rx_votes (
    input  logic              ck1g5,
    input  logic              ck750,
    input  logic              rst1g5_n,
    input  logic              rst750_n,
    input  logic [3:0]        din_even,
    input  logic [3:0]        din_odd,
    input  logic [3:0]        din_err,
    output logic signed [4:0] threshold_vote,
    output logic signed [4:0] tap_vote,
    output logic              below,
    output logic [3:0]        seen
);

    // Each load is counted on the ck1g5 edge that captures it and the two loads
    // of a word are summed on the ck750 edge that loads the word, so the votes
    // arrive with the word. Counted from the word itself they did not fit in a
    // word clock at the slow corner.

    typedef struct packed {
        logic [2:0] even_ones;
        logic [2:0] threshold_up;
        logic [2:0] tap_up;
        logic       below;
        logic [3:0] seen;
    } load_votes_t;

    // votes of a load of zeros, as the word stage holds after reset
    localparam load_votes_t ZeroLoad = {3'd0, 3'd0, 3'd0, 1'b0, 4'b0101};

    function automatic logic [2:0] ones(input logic [3:0] bits);
        return 3'(2'(bits[0]) + 2'(bits[1])) + 3'(2'(bits[2]) + 2'(bits[3]));
    endfunction

    load_votes_t load_now;
    load_votes_t newer;
    load_votes_t older;

    always_comb begin
        load_now.even_ones    = ones(din_even);
        load_now.threshold_up = ones(din_even & din_err);
        load_now.tap_up       = ones(din_even & ~(din_err ^ din_odd));
        load_now.below        = |(din_even & ~din_err);
        load_now.seen         = {|din_even, |(~din_even), |din_odd, |(~din_odd)};
    end

    // same order as the word stage's pair register
    always_ff @(posedge ck1g5 or negedge rst1g5_n) begin
        if (!rst1g5_n) begin
            newer <= ZeroLoad;
            older <= ZeroLoad;
        end else begin
            newer <= load_now;
            older <= newer;
        end
    end

    logic [3:0] even_ones;

    assign even_ones = 4'(newer.even_ones) + 4'(older.even_ones);

    always_ff @(posedge ck750 or negedge rst750_n) begin
        if (!rst750_n) begin
            threshold_vote <= '0;
            tap_vote       <= '0;
            below          <= 1'b0;
            seen           <= 4'b0101;
        end else begin
            threshold_vote <= 5'($signed({1'b0, 4'(newer.threshold_up) + 4'(older.threshold_up), 1'b0})
                                 - $signed({2'b0, even_ones}));
            tap_vote       <= 5'($signed({1'b0, 4'(newer.tap_up) + 4'(older.tap_up), 1'b0})
                                 - $signed({2'b0, even_ones}));
            below          <= newer.below | older.below;
            seen           <= newer.seen | older.seen;
        end
    end

endmodule
