module summer #(parameter int STREAM = 1) (
  input  logic       tick,
  input  longint     sample,
  input  real        in,
  input  logic [5:0] tap_code,
  input  real        bias,
  input  logic       opposite_decision,
  input  real        opposite_edge,
  input  longint     opposite_count,
  input  longint     edge_index,
  input  logic       noise_on,
  output real        out,
  output real        noise
);
  import lane_params::*;

  real alpha;
  real state = 0.0;
  real main;

  // tap: one-pole trajectories toward -d_prev * tap_v, with a pending step from the opposite latch
  real tap_now = 0.0;
  real start = -1.0;
  real from = 0.0;
  real target = 0.0;
  real sign = 1.0;
  logic [5:0] code_applied = 0;
  bit pending = 0;
  real pending_start;
  real pending_sign;
  longint count_seen = 0;

  longint unsigned random_state;
  longint index_seen = -1;

  function automatic real trajectory(real time_s);
    if (time_s <= start) return from;
    return target + (from - target) * $exp(-(time_s - start) / tap_tau);
  endfunction

  always_comb alpha = 1.0 - $exp(-2.0 * 3.141592653589793 * summer_pole_hz * DT);
  always_comb main = state + alpha * (summer_gain * in - state);
  always_comb out = bias * (main + summer_offset + tap_now);

  initial begin
    noise = 0.0;
    random_state = 0;
  end

  always_ff @(posedge tick) begin
    real now, next, step_start;
    now = sample * DT;
    next = now + DT;
    state <= main;

    if (random_state == 0) random_state = scramble(seed * 4 + longint'(STREAM));
    if (edge_index != index_seen) begin
      index_seen <= edge_index;
      noise <= noise_on ? noise_rms * gaussian(random_state) : 0.0;
    end

    // a new decision of the opposite slicer schedules its tap step
    if (opposite_count != count_seen) begin
      count_seen <= opposite_count;
      step_start = opposite_edge - clock_delay + tap_delay - 0.69 * tap_tau;
      assert (!pending) else $fatal(1, "tap step of edge %g s arrives before the previous one was applied", opposite_edge);
      assert (step_start > opposite_edge + aperture)
        else $fatal(1, "tap step at %g s precedes its decision at %g s", step_start, opposite_edge + aperture);
      pending = 1;
      pending_start = step_start;
      pending_sign = opposite_decision ? 1.0 : -1.0;
    end

    if (tap_code != code_applied) begin
      from = trajectory(now);
      start = now;
      target = -sign * tap_v[tap_code];
      code_applied <= tap_code;
    end
    if (pending && pending_start <= next) begin
      from = trajectory(pending_start);
      start = pending_start;
      sign = pending_sign;
      target = -sign * tap_v[tap_code];
      pending = 0;
    end
    tap_now <= trajectory(next);

    assert (out == out) else $fatal(1, "summer output is not a number at sample %0d", sample);
    assert (!$isunknown(tap_code)) else $fatal(1, "tap code unknown");
  end
endmodule
