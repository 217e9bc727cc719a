module model_bench;
  import lane_params::*;

  localparam logic [1:0] TX_OFF = 2'd0, TX_PRBS7 = 2'd1, TX_PATTERN = 2'd2;
  localparam int CONTROL = 0, STATUS = 1, MANUAL_CODES = 2, CODES = 3, PRBS_ERRORS = 4, TIMEOUT = 5,
                 TAP_SHARE = 6, RESULT_SELECT = 7, RESULT = 8;
  localparam logic [15:0] ENABLE = 16'h1, START = 16'h2, IDLE = 16'h4, MANUAL = 16'h8, CLEAR_PRBS = 16'h10;
  localparam int SCAN_STEPS = 65;
  localparam real SCAN_STEP = 0.25;

  logic tick = 0;
  logic rst_n = 0;
  real phase = 0.0;
  logic [1:0] tx_source = TX_OFF;
  longint pattern_start = 1 << 40;
  logic noise_on = 0;
  logic jitter_on = 0;
  logic [3:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic reg_we = 0;
  logic [15:0] reg_rdata;
  longint sample, bit_index;
  logic ck1g5, ck750, idle;
  logic [15:0] word;
  logic [3:0] ctle_code;
  logic [5:0] tap_code, err_code;
  real even_out, odd_out, even_edge, odd_edge, even_sampled, odd_sampled;
  logic even_decision, odd_decision;
  longint even_count, odd_count;
  int ctle_clipped;

  lane_model lane (.phase_in(phase), .tx_source_in(tx_source), .pattern_start_in(pattern_start), .noise_on_in(noise_on), .jitter_on_in(jitter_on),
                   .rst_n_in(rst_n), .reg_addr_in(reg_addr), .reg_wdata_in(reg_wdata), .reg_we_in(reg_we), .*);

  // run description
  string mode = "", params_path = "", trace_path = "", bit_path = "", summer_path = "", edge_path = "";
  string nibble_path = "";
  longint long_bits = 100000;
  bit transmitter_on = 1;
  int tap_share = -1, timeout = -1, training_limit = -1, idle_words = 128, exit_window = 512;
  real eye_phase = 0.0;
  bit phase_given = 0;
  int manual_ctle = -1, manual_tap = -1, manual_err = -1;

  function automatic void read_run(string path);
    int fd;
    string name, value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the run description %s", path);
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name[0] == "#") begin
        void'($fgets(value, fd));
        continue;
      end
      case (name)
        "mode": mode = word_of(fd, name);
        "params": params_path = word_of(fd, name);
        "trace": trace_path = word_of(fd, name);
        "bitfile": bit_path = word_of(fd, name);
        "summer_dump": summer_path = word_of(fd, name);
        "edge_dump": edge_path = word_of(fd, name);
        "nibbles": nibble_path = word_of(fd, name);
        "bits": long_bits = count_of(fd, name);
        "tap_share": tap_share = int'(count_of(fd, name));
        "timeout": timeout = int'(count_of(fd, name));
        "training_limit": training_limit = int'(count_of(fd, name));
        "idle_words": idle_words = int'(count_of(fd, name));
        "exit_window": exit_window = int'(count_of(fd, name));
        "transmitter": begin
          value = word_of(fd, name);
          if (value != "on" && value != "off") $fatal(1, "%s: transmitter must be on or off, not %s", path, value);
          transmitter_on = value == "on";
        end
        "phase": begin
          if ($fscanf(fd, "%f", eye_phase) != 1) $fatal(1, "%s: phase is not a number", path);
          phase_given = 1;
        end
        "codes": begin
          manual_ctle = int'(count_of(fd, name));
          manual_tap = int'(count_of(fd, name));
          manual_err = int'(count_of(fd, name));
        end
        default: $fatal(1, "%s: unknown item %s", path, name);
      endcase
    end
    $fclose(fd);
  endfunction

  function automatic string word_of(int fd, string name);
    string value;
    if ($fscanf(fd, "%s", value) != 1) $fatal(1, "run description: %s has no value", name);
    return value;
  endfunction

  function automatic longint count_of(int fd, string name);
    string value;
    value = word_of(fd, name);
    foreach (value[i]) if (value[i] < "0" || value[i] > "9") $fatal(1, "run description: %s is %s, not a count", name, value);
    return longint'(value.atoi());
  endfunction

  // register port on ck750, driven between its rising edges

  task automatic write_register(int address, logic [15:0] data);
    @(negedge ck750);
    reg_addr = 4'(address);
    reg_wdata = data;
    reg_we = 1;
    @(negedge ck750);
    reg_we = 0;
  endtask

  task automatic read_register(int address, output logic [15:0] data);
    @(negedge ck750);
    reg_addr = 4'(address);
    @(negedge ck750);
    data = reg_rdata;
  endtask

  task automatic words(int count);
    repeat (count) @(negedge ck750);
  endtask

  task automatic reset_lane();
    rst_n = 0;
    words(4);
    rst_n = 1;
    words(4);
  endtask

  // phase moves by at most one sample a word, so that no clock edge is lost or doubled
  task automatic move_phase(real target);
    while (phase != target) begin
      if (target > phase + 1.0) phase = phase + 1.0;
      else if (target < phase - 1.0) phase = phase - 1.0;
      else phase = target;
      words(1);
    end
  endtask

  function automatic real wrap(real value, real period);
    return value - period * $floor(value / period);
  endfunction

  // pulse at the summer and the cursors seen from one phase

  real pulse [MAX_PULSE];

  function automatic real instant_after_boundary(real at_phase);
    return at_phase * DT + clock_delay + aperture;
  endfunction

  function automatic void cursors(int code, real at_phase, output real peak, output real main, output real post1);
    real instant;
    int nearest;
    summer_pulse(code, pulse);
    peak = pulse_peak(pulse) * DT;
    instant = wrap(instant_after_boundary(at_phase), UI);
    nearest = int'($floor((peak - instant) / UI + 0.5));
    main = pulse_at(pulse, (instant + nearest * UI) / DT);
    post1 = pulse_at(pulse, (instant + (nearest + 1) * UI) / DT);
  endfunction

  function automatic int nearest_tap(real value);
    int best;
    best = 0;
    for (int k = 1; k < DAC_CODES; k++)
      if ((tap_v[k] - value) ** 2 < (tap_v[best] - value) ** 2) best = k;
    return best;
  endfunction

  // phase that puts the slicer instant on the pulse peak, nearest to a reference phase
  function automatic real peak_phase(int code, real reference);
    real peak, main, post1, target;
    cursors(code, reference, peak, main, post1);
    target = (peak - clock_delay - aperture) / DT;
    return reference + wrap(target - reference + SAMPLES_PER_UI / 2, SAMPLES_PER_UI) - SAMPLES_PER_UI / 2;
  endfunction

  // eye scan monitor: noise-free summer samples against the bit each one belongs to
  bit scanning = 0;
  real scan_peak;
  real lowest_one [2], highest_zero [2];
  longint even_seen = 0, odd_seen = 0;

  always @(posedge tick) begin
    if (scanning && even_count != even_seen) record(0, even_edge, even_sampled);
    if (scanning && odd_count != odd_seen) record(1, odd_edge, odd_sampled);
    even_seen <= even_count;
    odd_seen <= odd_count;
  end

  function automatic void record(int path, real edge_time, real value);
    longint k;
    k = longint'($floor((edge_time + aperture - scan_peak) / UI + 0.5));
    if (prbs7_bit(k)) begin
      if (value < lowest_one[path]) lowest_one[path] = value;
    end else if (value > highest_zero[path]) highest_zero[path] = value;
  endfunction

  real scan_phase [SCAN_STEPS];
  real scan_height [SCAN_STEPS];
  real scan_even [SCAN_STEPS], scan_odd [SCAN_STEPS];

  // centre of the open span around the highest point, 0 when the eye is closed everywhere
  function automatic bit open_span(output real centre, output real width, output bit at_end);
    int best, low, high;
    real left, right;
    best = 0;
    for (int j = 1; j < SCAN_STEPS; j++) if (scan_height[j] > scan_height[best]) best = j;
    if (scan_height[best] <= 0.0) return 0;
    low = best;
    high = best;
    while (low > 0 && scan_height[low - 1] > 0.0) low--;
    while (high < SCAN_STEPS - 1 && scan_height[high + 1] > 0.0) high++;
    at_end = low == 0 || high == SCAN_STEPS - 1;
    left = low == 0 ? scan_phase[0] : scan_phase[low - 1] + scan_height[low - 1] / (scan_height[low - 1] - scan_height[low]) * SCAN_STEP;
    right = high == SCAN_STEPS - 1 ? scan_phase[high]
            : scan_phase[high] + scan_height[high] / (scan_height[high] - scan_height[high + 1]) * SCAN_STEP;
    centre = (left + right) / 2;
    width = right - left;
    return 1;
  endfunction

  task automatic scan(int code, int round, int trace, output bit open, output real centre, output real width,
                      output bit at_end);
    real start, peak, main, post1;
    noise_on = 0;
    jitter_on = 0;
    start = peak_phase(code, phase);
    cursors(code, start, peak, main, post1);
    scan_peak = peak;
    for (int j = 0; j < SCAN_STEPS; j++) begin
      scan_phase[j] = start + (j - (SCAN_STEPS - 1) / 2) * SCAN_STEP;
      move_phase(scan_phase[j]);
      words(4);
      lowest_one = '{1.0e9, 1.0e9};
      highest_zero = '{-1.0e9, -1.0e9};
      scanning = 1;
      words(16);
      scanning = 0;
      scan_even[j] = lowest_one[0] - highest_zero[0];
      scan_odd[j] = lowest_one[1] - highest_zero[1];
      scan_height[j] = scan_even[j] < scan_odd[j] ? scan_even[j] : scan_odd[j];
      if (trace != 0)
        $fdisplay(trace, "scan %0d %.3f %.3f %.3f", round, scan_phase[j], 1e3 * scan_even[j], 1e3 * scan_odd[j]);
    end
    open = open_span(centre, width, at_end);
    noise_on = 1;
    jitter_on = 1;
  endtask

  // training, traced at every word clock where a code moves

  task automatic train(int round, int trace, int limit, output int used, output logic [15:0] status);
    logic [15:0] codes_before;
    write_register(CONTROL, ENABLE | START);
    used = 0;
    codes_before = 16'hffff;
    do begin
      read_register(STATUS, status);
      used += 2;
      if (trace != 0 && {err_code, tap_code, ctle_code} != codes_before) begin
        $fdisplay(trace, "train %0d %0d %0d %0d %0d", round, used, ctle_code, tap_code, err_code);
        codes_before = {err_code, tap_code, ctle_code};
      end
    end while (status[0] && used < limit);
  endtask

  function automatic int word_errors(logic [15:0] received, longint newest, longint latency);
    int errors;
    errors = 0;
    for (int i = 0; i < 16; i++) errors += int'(received[i] != prbs7_bit(newest - latency - 15 + longint'(i)));
    return errors;
  endfunction

  // latency of the word stream against the transmitted PRBS7, over 16 words
  task automatic find_latency(output longint latency, output int mismatches);
    logic [15:0] received [16];
    longint newest [16];
    int errors;
    for (int j = 0; j < 16; j++) begin
      @(negedge ck750);
      received[j] = word;
      newest[j] = bit_index;
    end
    mismatches = 1 << 30;
    latency = 0;
    for (longint candidate = 0; candidate < 127; candidate++) begin
      errors = 0;
      for (int j = 0; j < 16; j++) errors += word_errors(received[j], newest[j], candidate);
      if (errors < mismatches) begin
        mismatches = errors;
        latency = candidate;
      end
    end
  endtask

  // modes

  task automatic run_train();
    int trace, used, rounds, limit;
    logic [15:0] status, codes, value, result;
    real trained_phase, centre, width, peak, main, post1;
    bit open, at_end;
    longint latency, compared, errors;
    int mismatches, exit_words, clean, retrained;
    logic [15:0] codes_held;

    trace = 0;
    if (trace_path != "") begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) $fatal(1, "cannot write the trace %s", trace_path);
      $fdisplay(trace, "# training trace of the lane model at corner %s", corner);
      $fdisplay(trace, "# train ROUND WORD CTLE TAP ERR, a row at every word clock where a code moved");
      $fdisplay(trace, "# scan ROUND PHASE_SAMPLES EVEN_MV ODD_MV, noise-free summer eye heights over the phase");
    end

    tx_source = transmitter_on ? TX_PRBS7 : TX_OFF;
    noise_on = 1;
    jitter_on = 1;
    reset_lane();
    move_phase(wrap(peak_phase(8, 0.0), 2 * SAMPLES_PER_UI));
    if (trace != 0)
      $fdisplay(trace, "# first phase %.3f samples puts the slicer instant on the pulse peak of ctle code 8", phase);
    if (timeout >= 0) write_register(TIMEOUT, 16'(timeout));
    if (tap_share >= 0) write_register(TAP_SHARE, 16'(tap_share));
    read_register(TIMEOUT, value);
    limit = training_limit > 0 ? training_limit : 16 * (int'(value) + 64 * 16 + 64) + 2048;

    rounds = 0;
    do begin
      rounds++;
      trained_phase = phase;
      train(rounds, trace, limit, used, status);
      read_register(CODES, codes);
      scan(int'(codes[3:0]), rounds, trace, open, centre, width, at_end);
      if (trace != 0) begin
        if (open && at_end)
          $fdisplay(trace, "# round %0d trained at %.3f samples, eye centre %.3f samples, width %.3f samples, open at the end of the scan",
                    rounds, trained_phase, centre, width);
        else if (open)
          $fdisplay(trace, "# round %0d trained at %.3f samples, eye centre %.3f samples, width %.3f samples",
                    rounds, trained_phase, centre, width);
        else
          $fdisplay(trace, "# round %0d trained at %.3f samples, no open eye in the scan", rounds, trained_phase);
      end
      if (open && rounds < 3 && (centre > trained_phase + 0.5 || centre < trained_phase - 0.5)) move_phase(centre);
      else move_phase(trained_phase);
    end while (phase != trained_phase);
    if (trace != 0)
      $fdisplay(trace, "# sampling phase %.3f samples: training repeated until the noise-free eye centre at the trained codes lies within 0.5 samples of it",
                phase);

    $display("corner = %s", corner);
    $display("phase_samples = %.4f", phase);
    $display("phase_ps = %.3f", 1e12 * phase * DT);
    $display("phase_rounds = %0d", rounds);
    $display("scan_open = %0d", open);
    $display("scan_centre_samples = %.4f", open ? centre : phase);
    $display("scan_width_samples = %.4f", open ? width : 0.0);
    $display("scan_open_at_end = %0d", open && at_end);
    $display("training_words = %0d", used);
    $display("training_ended = %0d", !status[0]);
    $display("trained = %0d", status[1]);
    $display("failed = %0d", status[2]);
    $display("ctle_code = %0d", codes[3:0]);
    $display("tap_code = %0d", codes[9:4]);
    $display("err_code = %0d", codes[15:10]);
    for (int code = 0; code < CTLE_CODES; code++) begin
      write_register(RESULT_SELECT, 16'(code));
      read_register(RESULT, result);
      cursors(code, phase, peak, main, post1);
      $display("code %0d tap %0d eye %0d closed %0d rail %0d main_mv %.3f post1_mv %.3f post1_code %0d",
               code, result[5:0], result[11:6], result[12], result[13], 1e3 * main, 1e3 * post1, nearest_tap(post1));
    end

    // long run with noise and jitter
    write_register(CONTROL, ENABLE | CLEAR_PRBS);
    words(8);
    find_latency(latency, mismatches);
    compared = 0;
    errors = 0;
    while (compared < long_bits) begin
      @(negedge ck750);
      errors += longint'(word_errors(word, bit_index, latency));
      compared += 16;
    end
    read_register(PRBS_ERRORS, value);
    read_register(STATUS, status);
    $display("latency_bits = %0d", latency);
    $display("latency_mismatches = %0d", mismatches);
    $display("errors = %0d", errors);
    $display("bits = %0d", compared);
    $display("prbs_locked = %0d", status[3]);
    $display("prbs_errors = %0d", value);

    // idle entry and exit, counted from the word clock that writes the release
    read_register(CODES, codes_held);
    write_register(CONTROL, ENABLE | IDLE);
    words(idle_words);
    write_register(CONTROL, ENABLE);
    exit_words = exit_window;
    clean = 0;
    retrained = 0;
    for (int j = 0; j < exit_window; j++) begin
      @(negedge ck750);
      if (word_errors(word, bit_index, latency) != 0) begin
        clean = 0;
        exit_words = exit_window;
      end else if (clean == 0) begin
        clean = 1;
        exit_words = j + 1;
      end
      if ({err_code, tap_code, ctle_code} != codes_held) retrained = 1;
    end
    read_register(STATUS, status);
    if (status[0]) retrained = 1;
    $display("idle_exit_words = %0d", exit_words);
    $display("idle_exit_window = %0d", exit_window);
    $display("retrained = %0d", retrained);
    $display("ctle_clipped_samples = %0d", ctle_clipped);
    if (trace != 0) $fclose(trace);
  endtask

  task automatic run_eye();
    int summer_file, edge_file, samples, edges;
    longint first_bit, last_sample;
    real origin;
    if (manual_ctle < 0 || !phase_given || bit_path == "" || summer_path == "" || edge_path == "")
      $fatal(1, "eye mode needs codes, phase, bitfile, summer_dump and edge_dump");
    if (manual_ctle > 15 || manual_tap > 63 || manual_err > 63) $fatal(1, "eye mode codes out of range");
    tx_source = TX_OFF;
    noise_on = 0;
    jitter_on = 0;
    reset_lane();
    move_phase(eye_phase);
    write_register(MANUAL_CODES, {6'(manual_err), 6'(manual_tap), 4'(manual_ctle)});
    write_register(CONTROL, ENABLE | MANUAL);
    words(8);

    // the pattern starts on an even bit, so its first bit meets a ck6_p edge as the phase says
    first_bit = (bit_index + 3) / 2 * 2;
    pattern_start = first_bit;
    tx_source = TX_PATTERN;
    origin = first_bit * UI;
    last_sample = (first_bit + longint'(lane.transmitter.pattern_length) + 48) * SAMPLES_PER_UI;
    summer_file = $fopen(summer_path, "w");
    edge_file = $fopen(edge_path, "w");
    if (summer_file == 0 || edge_file == 0) $fatal(1, "cannot write the eye dumps");
    $fdisplay(summer_file, "time even odd");
    $fdisplay(edge_file, "clock time");
    samples = 0;
    edges = 0;
    while (sample <= last_sample) begin
      @(negedge tick);
      if (sample >= first_bit * SAMPLES_PER_UI) begin
        $fdisplay(summer_file, "%.6e %.7e %.7e", sample * DT - origin, even_out, odd_out);
        samples++;
      end
      if (even_count != even_seen && even_edge >= origin) begin
        $fdisplay(edge_file, "ckp %.6e", even_edge - origin);
        edges++;
      end
      if (odd_count != odd_seen && odd_edge >= origin) begin
        $fdisplay(edge_file, "ckn %.6e", odd_edge - origin);
        edges++;
      end
    end
    $fclose(summer_file);
    $fclose(edge_file);
    $display("corner = %s", corner);
    $display("phase_samples = %.4f", phase);
    $display("first_bit_s = %.6e", origin);
    $display("samples = %0d", samples);
    $display("edges = %0d", edges);
  endtask

  task automatic run_registers();
    logic [15:0] value;
    reset_lane();
    for (int address = 0; address <= RESULT; address++) begin
      read_register(address, value);
      $display("reset_%0d = 0x%04h", address, value);
    end
    write_register(MANUAL_CODES, 16'hb5a7);
    read_register(MANUAL_CODES, value);
    $display("readback_%0d = 0x%04h", MANUAL_CODES, value);
    write_register(TIMEOUT, 16'h0123);
    read_register(TIMEOUT, value);
    $display("readback_%0d = 0x%04h", TIMEOUT, value);
    write_register(TAP_SHARE, 16'h0005);
    read_register(TAP_SHARE, value);
    $display("readback_%0d = 0x%04h", TAP_SHARE, value);
    write_register(RESULT_SELECT, 16'h000c);
    read_register(RESULT_SELECT, value);
    $display("readback_%0d = 0x%04h", RESULT_SELECT, value);
    write_register(STATUS, 16'hffff);
    read_register(STATUS, value);
    $display("readonly_%0d = 0x%04h", STATUS, value);

    write_register(CONTROL, ENABLE | MANUAL);
    words(8);
    read_register(CODES, value);
    $display("manual_codes = 0x%04h", value);
    $display("manual_ports = 0x%04h", {err_code, tap_code, ctle_code});
    write_register(CONTROL, ENABLE | MANUAL | IDLE);
    words(4);
    read_register(CONTROL, value);
    $display("idle_control = 0x%04h", value);
    $display("idle_port = %0d", idle);
    write_register(CONTROL, 16'h0000);
    words(4);
    read_register(CODES, value);
    $display("released_codes = 0x%04h", value);
    $display("released_idle_port = %0d", idle);
  endtask

  // replay: recorded nibbles, one line a ck1g5 edge, into the word stage of rx_logic
  logic replay_rst_n = 0;
  logic [3:0] replay_even = 0, replay_odd = 0, replay_err = 0;
  logic [15:0] replay_word;
  logic [7:0] replay_err_word;
  bit replaying = 0;

  rx_word replay_stage (
    .ck1g5, .ck750, .rst1g5_n(replay_rst_n), .rst750_n(replay_rst_n), .din_even(replay_even),
    .din_odd(replay_odd), .din_err(replay_err), .word(replay_word), .err_word(replay_err_word));

  always @(negedge ck750)
    if (replaying) $display("word = 0x%04h error_word = 0x%02h", replay_word, replay_err_word);

  task automatic run_replay();
    int fd, lines;
    string text;
    int even, odd, err;
    if (nibble_path == "") $fatal(1, "replay mode needs nibbles");
    fd = $fopen(nibble_path, "r");
    if (fd == 0) $fatal(1, "cannot open the nibble file %s", nibble_path);
    tx_source = TX_OFF;
    replay_rst_n = 0;
    words(4);
    replay_rst_n = 1;
    words(4);

    // line 0 is the load made on a ck1g5 edge at a falling ck750, captured at the next edge into bits 7:0
    @(negedge ck750);
    lines = 0;
    while ($fscanf(fd, "%s", text) == 1) begin
      if (text[0] == "#") begin
        void'($fgets(text, fd));
        continue;
      end
      even = hex_nibble(text, nibble_path);
      odd = hex_nibble(word_of(fd, "odd nibble"), nibble_path);
      err = hex_nibble(word_of(fd, "error nibble"), nibble_path);
      @(negedge ck1g5);
      replay_even = 4'(even);
      replay_odd = 4'(odd);
      replay_err = 4'(err);
      if (lines == 0) replaying = 1;
      lines++;
    end
    $fclose(fd);
    if (lines == 0) $fatal(1, "%s holds no nibbles", nibble_path);
    words(8);
    replaying = 0;
    $display("nibble_lines = %0d", lines);
  endtask

  function automatic int hex_nibble(string text, string path);
    if (text.len() != 1) $fatal(1, "%s: %s is not one hex digit", path, text);
    if (text[0] >= "0" && text[0] <= "9") return int'(text[0]) - int'("0");
    if (text[0] >= "a" && text[0] <= "f") return int'(text[0]) - int'("a") + 10;
    if (text[0] >= "A" && text[0] <= "F") return int'(text[0]) - int'("A") + 10;
    $fatal(1, "%s: %s is not one hex digit", path, text);
    return 0;
  endfunction

  // setup never waits, so the parameter arrays belong to no waiting process (see lane_model)
  bit ready = 0;

  initial begin
    string run_path;
    if (!$value$plusargs("run=%s", run_path)) $fatal(1, "no run description, give +run=FILE");
    read_run(run_path);
    if (params_path == "") $fatal(1, "%s names no params", run_path);
    load(params_path);
    if (mode == "eye") begin
      if (bit_path == "") $fatal(1, "eye mode needs a bitfile");
      lane.transmitter.load_pattern(bit_path);
    end
    ready = 1;
  end

  initial forever #1 tick = ~tick;

  initial begin
    wait (ready);
    case (mode)
      "train": run_train();
      "eye": run_eye();
      "registers": run_registers();
      "replay": run_replay();
      default: $fatal(1, "unknown mode %s", mode);
    endcase
    $display("samples_run = %0d", sample);
    $finish;
  end
endmodule
