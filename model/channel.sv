module channel (
  input  logic   tick,
  input  longint sample,
  input  real    level,
  output real    pad
);
  import lane_params::*;

  localparam int DEPTH = MAX_PULSE / SAMPLES_PER_UI;
  localparam int MASK = DEPTH - 1;

  real past [DEPTH];
  int newest = 0;
  int offset;

  // pad voltage as the sum of every bit's pulse, past[newest] the bit before this one
  always_comb begin
    offset = int'(sample) & (SAMPLES_PER_UI - 1);
    pad = level * channel_pulse[offset];
    for (int k = 1; k * SAMPLES_PER_UI + offset < pulse_length; k++)
      pad += past[(newest - k + 1) & MASK] * channel_pulse[k * SAMPLES_PER_UI + offset];
  end

  always_ff @(posedge tick) begin
    if (offset == SAMPLES_PER_UI - 1) begin
      past[(newest + 1) & MASK] <= level;
      newest <= (newest + 1) & MASK;
    end
    assert (pad == pad && pad < 1.0 && pad > -1.0) else $fatal(1, "pad voltage %g V at sample %0d", pad, sample);
  end
endmodule
