module deser4 #(parameter int LAST_EDGE = 0) (
  input  logic       tick,
  input  longint     sample,
  input  logic       decision,
  input  real        decided_edge,
  input  longint     decided_index,
  input  longint     count,
  input  logic       running,
  input  real        load_edge,
  input  longint     load_index,
  output logic [3:0] q
);
  import lane_params::*;

  // shift register, newest decision in bit 3, with the clock edge that made each bit
  logic [3:0] shift = 0;
  longint tag [4] = '{-100, -100, -100, -100};
  longint count_seen = 0;
  bit shift_pending = 0;
  real shift_time;
  logic shift_bit;
  longint shift_tag;
  int filled = 0;
  longint load_seen = -1;
  bit load_pending = 0;
  real load_time;
  longint load_expected;

  initial q = 0;

  always_ff @(posedge tick) begin
    real now;
    now = sample * DT;

    // a decision shifts in on the falling edge of the clock that made it
    if (count != count_seen) begin
      count_seen <= count;
      assert (!shift_pending) else $fatal(1, "deserialiser decision of edge %0d never shifted in", shift_tag);
      shift_pending = 1;
      shift_time = decided_edge + UI;
      shift_bit = decision;
      shift_tag = decided_index;
    end
    if (shift_pending && shift_time <= now) begin
      shift_pending = 0;
      shift = {shift_bit, shift[3:1]};
      tag = '{tag[1], tag[2], tag[3], shift_tag};
      if (filled < 4) filled++;
    end

    // output flops load between the last shift of the word and the next one on both paths
    if (load_index != load_seen) begin
      load_seen <= load_index;
      assert (!load_pending) else $fatal(1, "deserialiser load of ck1g5 edge %0d never happened", load_expected);
      load_pending = 1;
      load_time = load_edge + clock_delay + 1.5 * UI;
      load_expected = load_index + longint'(LAST_EDGE);
    end

    if (load_pending && load_time <= now) begin
      load_pending = 0;
      if (running) begin
        q <= shift;
        assert (filled < 4 || tag[3] == load_expected && tag[2] == load_expected - 1 && tag[1] == load_expected - 2
                && tag[0] == load_expected - 3)
          else $fatal(1, "deserialiser word holds edges %0d..%0d where %0d..%0d belong", tag[0], tag[3],
                      load_expected - 3, load_expected);
      end else begin
        filled = 0;
      end
    end
  end
endmodule
