module bench_clocks (
  input  logic   tick,
  input  longint sample,
  input  real    phase,
  output logic   ck1g5,
  output logic   ck750,
  output real    ck1g5_edge,
  output longint ck1g5_index
);
  import lane_params::*;

  // ck1g5 and ck750 rise with every fourth and eighth ck6_p pin edge
  longint pin = 0;

  initial begin
    ck1g5 = 0;
    ck750 = 0;
    ck1g5_edge = -1.0;
    ck1g5_index = -1;
  end

  always_ff @(posedge tick) begin
    real next, edge_time;
    next = (sample + 1) * DT;
    edge_time = ck6p_edge(phase, pin);
    if (edge_time <= next) begin
      case (pin % 8)
        0: begin ck1g5 <= 1; ck750 <= 1; end
        2: ck1g5 <= 0;
        4: begin ck1g5 <= 1; ck750 <= 0; end
        6: ck1g5 <= 0;
        default: ;
      endcase
      if (pin % 4 == 0) begin
        ck1g5_edge <= edge_time;
        ck1g5_index <= pin;
      end
      pin <= pin + 1;
      assert (ck6p_edge(phase, pin + 1) > next) else $fatal(1, "two ck6_p pin edges within one sample");
    end
  end
endmodule
