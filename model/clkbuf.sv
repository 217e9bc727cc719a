module clkbuf (
  input  logic   tick,
  input  longint sample,
  input  real    phase,
  input  logic   idle,
  input  logic   jitter_on,
  output real    ckp_edge,
  output longint ckp_index,
  output logic   ckp_enabled,
  output real    ckn_edge,
  output longint ckn_index,
  output logic   ckn_enabled
);
  import lane_params::*;

  longint unsigned random_p = 0;
  longint unsigned random_n = 0;

  initial begin
    ckp_edge = -1.0;
    ckn_edge = -1.0;
    ckp_index = -1;
    ckn_index = -1;
    ckp_enabled = 0;
    ckn_enabled = 0;
  end

  // output edges, each scheduled half a UI ahead as pin edge plus insertion delay and jitter
  // idle is taken when an edge is scheduled, before its pin edge, so a gated edge is never cut short
  always_ff @(posedge tick) begin
    real next, edge_p, edge_n;
    next = (sample + 1) * DT;
    if (random_p == 0) begin
      random_p = scramble(seed * 4 + 3);
      random_n = scramble(seed * 4 + 4);
    end

    if (ckp_index < 0 || ckp_edge + UI < next) begin
      edge_p = ck6p_edge(phase, ckp_index + 1) + clock_delay + (jitter_on ? jitter_rms * gaussian(random_p) : 0.0);
      assert (ckp_index < 0 || edge_p > ckp_edge + UI) else $fatal(1, "ckp edge %0d out of order", ckp_index + 1);
      assert (edge_p > next) else $fatal(1, "ckp edge %0d lies in the past", ckp_index + 1);
      ckp_edge <= edge_p;
      ckp_index <= ckp_index + 1;
      ckp_enabled <= !idle;
    end
    if (ckn_index < 0 || ckn_edge + UI < next) begin
      edge_n = ck6p_edge(phase, ckn_index + 1) + UI + clock_delay + (jitter_on ? jitter_rms * gaussian(random_n) : 0.0);
      assert (ckn_index < 0 || edge_n > ckn_edge + UI) else $fatal(1, "ckn edge %0d out of order", ckn_index + 1);
      assert (edge_n > next) else $fatal(1, "ckn edge %0d lies in the past", ckn_index + 1);
      ckn_edge <= edge_n;
      ckn_index <= ckn_index + 1;
      ckn_enabled <= !idle;
    end
  end
endmodule
