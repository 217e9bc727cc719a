module ctle (
  input  logic       tick,
  input  real        in,
  input  logic [3:0] code,
  output real        out,
  output int         clipped
);
  import lane_params::*;

  localparam int DEPTH = 128;
  localparam int MASK = DEPTH - 1;

  real past [DEPTH];
  int newest = 0;
  real linear;
  bit beyond;

  always_comb begin
    linear = ctle_fir[code][0] * in;
    for (int m = 1; m < CTLE_TAPS; m++) linear += ctle_fir[code][m] * past[(newest - m + 1) & MASK];
    out = compress(int'(code), linear, beyond);
  end

  initial clipped = 0;
  always_ff @(posedge tick) begin
    past[(newest + 1) & MASK] <= in;
    newest <= (newest + 1) & MASK;
    if (beyond) clipped <= clipped + 1;
    assert (!$isunknown(code)) else $fatal(1, "ctle code unknown");
  end
endmodule
