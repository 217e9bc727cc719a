module bias (
  input  logic   tick,
  input  longint sample,
  input  logic   idle,
  output real    share
);
  import lane_params::*;

  // tails off in idle, back to 90 % at the wake time as one pole
  real release_time = -1.0;
  bit asleep = 0;

  initial share = 1.0;

  always_ff @(posedge tick) begin
    if (idle) begin
      asleep = 1;
      share <= 0.0;
    end else begin
      if (asleep) begin
        asleep = 0;
        release_time = sample * DT;
      end
      share <= release_time < 0.0 ? 1.0 : 1.0 - $exp(-((sample + 1) * DT - release_time) * $ln(10.0) / wake);
    end
  end
endmodule
