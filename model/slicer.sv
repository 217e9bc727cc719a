module slicer (
  input  logic   tick,
  input  longint sample,
  input  real    in,
  input  real    noise,
  input  real    threshold,
  input  real    edge_time,
  input  longint edge_index,
  input  logic   edge_enabled,
  output logic   decision,
  output real    decided_edge,
  output longint decided_index,
  output longint count,
  output real    sampled
);
  import lane_params::*;

  real previous = 0.0;
  longint index_seen = -1;
  bit decided_seen = 0;
  bit enabled_seen = 0;

  initial begin
    decision = 0;
    decided_edge = 0.0;
    decided_index = -1;
    count = 0;
    sampled = 0.0;
  end

  always_ff @(posedge tick) begin
    real now, instant, value, fraction;
    now = sample * DT;
    instant = edge_time + aperture;

    if (edge_index != index_seen) begin
      assert (edge_index > index_seen) else $fatal(1, "clock edge %0d after edge %0d", edge_index, index_seen);
      assert (!enabled_seen || decided_seen)
        else $fatal(1, "clock edge %0d passed without a decision (next edge at %g s, sample at %g s)", index_seen,
                    edge_time, now);
      index_seen <= edge_index;
      decided_seen = 0;
    end
    enabled_seen <= edge_enabled;

    // sample the summer at clock pin edge plus aperture, between the two samples around it
    if (edge_enabled && !decided_seen && instant <= now) begin
      fraction = 1.0 - (now - instant) / DT;
      assert (fraction > -1e-6) else $fatal(1, "clock edge %0d sampled %g samples late", edge_index, -fraction);
      value = previous + (in - previous) * (fraction < 0.0 ? 0.0 : fraction);
      decision <= value + noise > threshold;
      sampled <= value;
      decided_edge <= edge_time;
      decided_index <= edge_index;
      count <= count + 1;
      decided_seen = 1;
    end
    previous <= in;
  end
endmodule
