`timescale 1ps / 1fs

// sampled stand-in of the lane
module lane_standin (
    input  logic       ck1g5,
    input  int         mode,
    input  logic [3:0] ctle_code,
    input  logic [5:0] tap_code,
    input  logic [5:0] err_code,
    input  logic       idle,
    output logic [3:0] din_even,
    output logic [3:0] din_odd,
    output logic [3:0] din_err
);

    localparam int  ModePrbs = 0;
    localparam int  ModeOff = 1;
    localparam int  ModeRandom = 2;
    localparam int  ModeClustered = 3;
    localparam real TapLsbMv = 1.6;
    localparam real ThresholdLsbMv = 2.5;
    localparam real SmoothNoiseMv = 3.0;
    localparam real ClusteredNoiseMv = 1.0;
    localparam int  WakeLoads = 20;

    logic [126:0] prbs_bits;
    longint       ui = 0;
    logic         decided = 1'b0;
    logic [3:0]   ctle_held = '0;
    logic [5:0]   tap_held = '0;
    logic [5:0]   err_held = '0;
    int           wake = 0;

    // cursors in mV against the CTLE code
    function automatic real main_cursor(input int code);
        return 50.0 + 3.0 * code;
    endfunction

    function automatic real post_cursor(input int code);
        return 36.0 - 3.0 * code;
    endfunction

    // the clustered channel has fewer and larger cursors and less noise
    function automatic real second_post_cursor(input int code);
        return (mode == ModeClustered) ? 10.0 - 1.0 * code : 8.0 - 0.8 * code;
    endfunction

    function automatic real third_post_cursor(input int code);
        return (mode == ModeClustered) ? 0.0 : 3.0 - 0.2 * code;
    endfunction

    function automatic real pre_cursor(input int code);
        return (mode == ModeClustered) ? 4.0 + 0.5 * code : 3.0 + 0.25 * code;
    endfunction

    function automatic real noise_bound;
        return (mode == ModeClustered) ? ClusteredNoiseMv : SmoothNoiseMv;
    endfunction

    function automatic longint mix(input longint value);
        longint x;
        x = value * 64'h9e3779b97f4a7c15;
        x = x ^ (x >>> 29);
        x = x * 64'hbf58476d1ce4e5b9;
        x = x ^ (x >>> 32);
        return x;
    endfunction

    function automatic real sent(input longint n);
        longint hashed;
        hashed = mix(n);
        case (mode)
            ModeOff:    return 0.0;
            ModeRandom: return hashed[17] ? 1.0 : -1.0;
            default:    return prbs_bits[n % 127] ? 1.0 : -1.0;
        endcase
    endfunction

    function automatic real noise(input longint n);
        // triangular, bounded by noise_bound
        if (mode == ModeOff) return 0.0;
        return noise_bound() * (real'(mix(n + 64'h5a5a5a5a) % 1001) + real'(mix(n + 64'h3c3c3c3c) % 1001)
                                - 1000.0) / 1000.0;
    endfunction

    logic [6:0] prbs_state = 7'h7f;

    initial begin
        for (int i = 0; i < 127; i++) begin
            prbs_bits[i] = prbs_state[6] ^ prbs_state[5];
            prbs_state = {prbs_state[5:0], prbs_bits[i]};
        end
    end

    // bits of one deserialiser load, decided with the codes of the previous edge
    always @(posedge ck1g5) begin
        logic [3:0] even_bits;
        logic [3:0] odd_bits;
        logic [3:0] error_bits;
        real        y;
        int         code;

        code = int'(ctle_held);
        for (int u = 0; u < 8; u++) begin
            longint n;
            n = ui + u;
            y = main_cursor(code) * sent(n) + pre_cursor(code) * sent(n + 1)
              + post_cursor(code) * sent(n - 1) + second_post_cursor(code) * sent(n - 2)
              + third_post_cursor(code) * sent(n - 3)
              - TapLsbMv * real'(tap_held) * (decided ? 1.0 : -1.0) + noise(n);
            decided = y > 0.0;
            if (u % 2 == 1) begin
                even_bits[u/2]  = decided;
                error_bits[u/2] = y > ThresholdLsbMv * real'(err_held);
            end else begin
                odd_bits[u/2] = decided;
            end
        end
        ui += 8;

        if (idle) wake = WakeLoads;
        else if (wake > 0) wake--;
        if (idle || wake > 0) begin
            even_bits  = '0;
            odd_bits   = '0;
            error_bits = '0;
        end

        ctle_held = ctle_code;
        tap_held  = tap_code;
        err_held  = err_code;

        din_even <= #50 even_bits;
        din_odd  <= #50 odd_bits;
        din_err  <= #50 error_bits;
    end

endmodule
