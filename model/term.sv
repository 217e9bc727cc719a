module term (
  input  logic tick,
  input  real  pad,
  output real  out
);
  import lane_params::*;

  real baseline = 0.0;
  real alpha;

  always_comb alpha = 1.0 - $exp(-2.0 * 3.141592653589793 * term_hp_hz * DT);
  always_comb out = term_gain * (pad - baseline);

  always_ff @(posedge tick) baseline <= baseline + alpha * (pad - baseline);
endmodule
