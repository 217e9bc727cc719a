module lane_model (
  input  logic        tick,
  input  logic        rst_n_in,
  input  real         phase_in,
  input  logic [1:0]  tx_source_in,
  input  longint      pattern_start_in,
  input  logic        noise_on_in,
  input  logic        jitter_on_in,
  input  logic [3:0]  reg_addr_in,
  input  logic [15:0] reg_wdata_in,
  input  logic        reg_we_in,
  output logic [15:0] reg_rdata,
  output longint      sample,
  output longint      bit_index,
  output logic        ck1g5,
  output logic        ck750,
  output logic [15:0] word,
  output logic        idle,
  output logic [3:0]  ctle_code,
  output logic [5:0]  tap_code,
  output logic [5:0]  err_code,
  output real         even_out,
  output real         odd_out,
  output logic        even_decision,
  output real         even_edge,
  output longint      even_count,
  output real         even_sampled,
  output logic        odd_decision,
  output real         odd_edge,
  output longint      odd_count,
  output real         odd_sampled,
  output int          ctle_clipped
);
  import lane_params::*;

  initial sample = 0;
  always_ff @(posedge tick) sample <= sample + 1;

  // bench settings are taken on the sample clock, because Verilator evaluates every block that reads a
  // variable of a waiting process at each time step, which tripled the run time
  real phase = 0.0;
  logic [1:0] tx_source = 0;
  longint pattern_start = 0;
  logic noise_on = 0, jitter_on = 0;
  logic rst_n = 0;
  logic [3:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic reg_we = 0;

  always_ff @(posedge tick) begin
    rst_n <= rst_n_in;
    reg_addr <= reg_addr_in;
    reg_wdata <= reg_wdata_in;
    reg_we <= reg_we_in;
    phase <= phase_in;
    tx_source <= tx_source_in;
    pattern_start <= pattern_start_in;
    noise_on <= noise_on_in;
    jitter_on <= jitter_on_in;
  end

  // bench clocks at their pins
  real ck1g5_edge;
  longint ck1g5_index;

  bench_clocks pins (.tick, .sample, .phase, .ck1g5, .ck750, .ck1g5_edge, .ck1g5_index);

  // front end
  real level, pad, ctle_in, ctle_out, share;

  tx transmitter (.tick, .sample, .source(tx_source), .pattern_start, .level, .bit_index);
  channel line (.tick, .sample, .level, .pad);
  term termination (.tick, .pad, .out(ctle_in));
  ctle equalizer (.tick, .in(ctle_in), .code(ctle_code), .out(ctle_out), .clipped(ctle_clipped));
  bias master (.tick, .sample, .idle, .share);

  // clocks to the slicers
  real ckp_edge, ckn_edge;
  longint ckp_index, ckn_index;
  logic ckp_enabled, ckn_enabled;

  clkbuf clocks (.tick, .sample, .phase, .idle, .jitter_on, .ckp_edge, .ckp_index, .ckp_enabled,
                 .ckn_edge, .ckn_index, .ckn_enabled);

  // half-rate paths, each tap driven by the opposite latch
  real even_noise, odd_noise;
  longint even_index, odd_index, error_index;
  logic error_decision;
  real error_edge, error_sampled;
  longint error_count;

  summer #(.STREAM(1)) summer_even (
    .tick, .sample, .in(ctle_out), .tap_code, .bias(share),
    .opposite_decision(odd_decision), .opposite_edge(odd_edge), .opposite_count(odd_count),
    .edge_index(ckp_index), .noise_on, .out(even_out), .noise(even_noise));
  summer #(.STREAM(2)) summer_odd (
    .tick, .sample, .in(ctle_out), .tap_code, .bias(share),
    .opposite_decision(even_decision), .opposite_edge(even_edge), .opposite_count(even_count),
    .edge_index(ckn_index), .noise_on, .out(odd_out), .noise(odd_noise));

  slicer slicer_even (
    .tick, .sample, .in(even_out), .noise(even_noise), .threshold(slicer_offset),
    .edge_time(ckp_edge), .edge_index(ckp_index), .edge_enabled(ckp_enabled),
    .decision(even_decision), .decided_edge(even_edge), .decided_index(even_index), .count(even_count),
    .sampled(even_sampled));
  slicer slicer_odd (
    .tick, .sample, .in(odd_out), .noise(odd_noise), .threshold(slicer_offset),
    .edge_time(ckn_edge), .edge_index(ckn_index), .edge_enabled(ckn_enabled),
    .decision(odd_decision), .decided_edge(odd_edge), .decided_index(odd_index), .count(odd_count),
    .sampled(odd_sampled));
  slicer slicer_error (
    .tick, .sample, .in(even_out), .noise(even_noise), .threshold(share * err_threshold[err_code]),
    .edge_time(ckp_edge), .edge_index(ckp_index), .edge_enabled(ckp_enabled),
    .decision(error_decision), .decided_edge(error_edge), .decided_index(error_index), .count(error_count),
    .sampled(error_sampled));

  // deserialisers, loaded after every ck1g5 pin edge
  logic [3:0] din_even, din_odd, din_err;

  deser4 #(.LAST_EDGE(0)) deser_even (
    .tick, .sample, .decision(even_decision), .decided_edge(even_edge), .decided_index(even_index), .count(even_count),
    .running(ckp_enabled), .load_edge(ck1g5_edge), .load_index(ck1g5_index), .q(din_even));
  deser4 #(.LAST_EDGE(-1)) deser_odd (
    .tick, .sample, .decision(odd_decision), .decided_edge(odd_edge), .decided_index(odd_index), .count(odd_count),
    .running(ckn_enabled), .load_edge(ck1g5_edge), .load_index(ck1g5_index), .q(din_odd));
  deser4 #(.LAST_EDGE(0)) deser_error (
    .tick, .sample, .decision(error_decision), .decided_edge(error_edge), .decided_index(error_index), .count(error_count),
    .running(ckp_enabled), .load_edge(ck1g5_edge), .load_index(ck1g5_index), .q(din_err));

  rx_logic logic_core (
    .ck1g5, .ck750, .rst_n, .din_even, .din_odd, .din_err, .ctle_code, .tap_code, .err_code, .idle, .word,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata);

  always_ff @(posedge tick)
    assert (!$isunknown({ctle_code, tap_code, err_code, idle}))
      else $fatal(1, "rx_logic drives an unknown code or idle at sample %0d", sample);
endmodule
