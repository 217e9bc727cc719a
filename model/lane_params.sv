package lane_params;

  localparam int SAMPLES_PER_UI = 16;
  localparam real UI = 1.0 / 12.0e9;
  localparam real DT = UI / SAMPLES_PER_UI;
  localparam int CTLE_CODES = 16;
  localparam int CTLE_TAPS = 96;
  localparam int DAC_CODES = 64;
  localparam int MAX_PULSE = 4096;
  localparam int MAX_COMP = 256;
  localparam int MIN_PULSE = 48 * SAMPLES_PER_UI;

  string corner;
  int pulse_length;
  real channel_pulse [MAX_PULSE];
  real term_gain, term_hp_hz;
  real ctle_fir [CTLE_CODES][CTLE_TAPS];
  int comp_points [CTLE_CODES];
  real comp_x [CTLE_CODES][MAX_COMP];
  real comp_y [CTLE_CODES][MAX_COMP];
  real comp_slope [CTLE_CODES];
  real summer_gain, summer_pole_hz, summer_offset;
  real tap_v [DAC_CODES];
  real tap_delay, tap_tau;
  real clock_delay, aperture;
  real slicer_offset;
  real err_threshold [DAC_CODES];
  real wake;
  real noise_rms;
  real jitter_rms;
  longint unsigned seed;

  function automatic bit finite(real value);
    return value == value && value < 1.0e300 && value > -1.0e300;
  endfunction

  // reader

  localparam string required [14] = '{"corner", "samples_per_ui", "channel_pulse", "term", "summer", "tap_v",
                                      "tap_timing", "clock", "slicer", "err_threshold", "bias", "noise",
                                      "jitter", "seed"};

  int file;
  string source;

  function automatic string next_word(string item);
    string word;
    if ($fscanf(file, "%s", word) != 1) $fatal(1, "%s: item %s ends early", source, item);
    return word;
  endfunction

  function automatic real next_real(string item);
    real value;
    if ($fscanf(file, "%f", value) != 1) $fatal(1, "%s: item %s holds a value that is not a number", source, item);
    if (!finite(value)) $fatal(1, "%s: item %s holds a value that is not finite", source, item);
    return value;
  endfunction

  function automatic int next_int(string item, int low, int high);
    string word;
    int value;
    word = next_word(item);
    for (int i = 0; i < word.len(); i++)
      if (word[i] < "0" || word[i] > "9") $fatal(1, "%s: item %s holds %s where a count is due", source, item, word);
    value = word.atoi();
    if (value < low || value > high) $fatal(1, "%s: item %s count %0d outside %0d..%0d", source, item, value, low, high);
    return value;
  endfunction

  function automatic void load(string path);
    string name, rest;
    bit seen [string];
    bit fir_seen [CTLE_CODES];
    bit comp_seen [CTLE_CODES];
    int code, count;

    source = path;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name[0] == "#") begin
        void'($fgets(rest, file));
        continue;
      end

      if (name == "ctle_fir" || name == "ctle_comp") begin
        code = next_int(name, 0, CTLE_CODES - 1);
        if (name == "ctle_fir") begin
          if (fir_seen[code]) $fatal(1, "%s: ctle_fir of code %0d given twice", source, code);
          fir_seen[code] = 1;
          void'(next_int(name, CTLE_TAPS, CTLE_TAPS));
          for (int m = 0; m < CTLE_TAPS; m++) ctle_fir[code][m] = next_real(name);
        end else begin
          if (comp_seen[code]) $fatal(1, "%s: ctle_comp of code %0d given twice", source, code);
          comp_seen[code] = 1;
          count = next_int(name, 3, MAX_COMP);
          comp_points[code] = count;
          for (int i = 0; i < count; i++) begin
            comp_x[code][i] = next_real(name);
            comp_y[code][i] = next_real(name);
          end
        end
        continue;
      end

      if (seen.exists(name)) $fatal(1, "%s: item %s given twice", source, name);
      seen[name] = 1;
      case (name)
        "corner": corner = next_word(name);
        "samples_per_ui": void'(next_int(name, SAMPLES_PER_UI, SAMPLES_PER_UI));
        "channel_pulse": begin
          pulse_length = next_int(name, MIN_PULSE, MAX_PULSE);
          for (int n = 0; n < pulse_length; n++) channel_pulse[n] = next_real(name);
        end
        "term": begin
          term_gain = next_real(name);
          term_hp_hz = next_real(name);
        end
        "summer": begin
          summer_gain = next_real(name);
          summer_pole_hz = next_real(name);
          summer_offset = next_real(name);
        end
        "tap_v": for (int k = 0; k < DAC_CODES; k++) tap_v[k] = next_real(name);
        "tap_timing": begin
          tap_delay = next_real(name);
          tap_tau = next_real(name);
        end
        "clock": begin
          clock_delay = next_real(name);
          aperture = next_real(name);
        end
        "slicer": slicer_offset = next_real(name);
        "err_threshold": for (int k = 0; k < DAC_CODES; k++) err_threshold[k] = next_real(name);
        "bias": wake = next_real(name);
        "noise": noise_rms = next_real(name);
        "jitter": jitter_rms = next_real(name);
        "seed": seed = longint'(next_int(name, 0, 32'h7fffffff));
        default: $fatal(1, "%s: unknown item %s", source, name);
      endcase
    end
    if (!$feof(file)) $fatal(1, "%s: unreadable text after the last item", source);
    $fclose(file);

    foreach (fir_seen[c]) if (!fir_seen[c]) $fatal(1, "%s: ctle_fir of code %0d is missing", source, c);
    foreach (comp_seen[c]) if (!comp_seen[c]) $fatal(1, "%s: ctle_comp of code %0d is missing", source, c);
    foreach (required[i]) if (!seen.exists(required[i])) $fatal(1, "%s: item %s is missing", source, required[i]);
    check();
  endfunction

  // ranges the model relies on
  function automatic void check();
    for (int c = 0; c < CTLE_CODES; c++) begin
      int count = comp_points[c];
      int zero = -1;
      for (int i = 1; i < count; i++) begin
        if (comp_x[c][i] <= comp_x[c][i - 1]) $fatal(1, "%s: ctle_comp of code %0d is not ascending in x", source, c);
        if (comp_x[c][i - 1] <= 0.0 && comp_x[c][i] > 0.0) zero = i;
      end
      if (comp_x[c][0] > -0.3 + 1e-9 || comp_x[c][count - 1] < 0.3 - 1e-9)
        $fatal(1, "%s: ctle_comp of code %0d does not span -0.3 to 0.3 V", source, c);
      comp_slope[c] = (comp_y[c][zero] - comp_y[c][zero - 1]) / (comp_x[c][zero] - comp_x[c][zero - 1]);
      if (comp_x[c][zero - 1] == 0.0 && zero > 1)
        comp_slope[c] = (comp_y[c][zero] - comp_y[c][zero - 2]) / (comp_x[c][zero] - comp_x[c][zero - 2]);
      if (comp_slope[c] <= 0.0) $fatal(1, "%s: ctle_comp of code %0d has no positive slope at 0", source, c);
    end
    if (term_gain <= 0.0 || term_hp_hz <= 0.0) $fatal(1, "%s: term gain and corner must be positive", source);
    if (summer_gain <= 0.0 || summer_pole_hz <= 0.0) $fatal(1, "%s: summer gain and pole must be positive", source);
    foreach (tap_v[k]) if (tap_v[k] < 0.0) $fatal(1, "%s: tap_v of code %0d is negative", source, k);
    // code 0 sits at the error slicer's own offset, which may lie either side of 0
    if (err_threshold[0] < -0.01 || err_threshold[0] > 0.01)
      $fatal(1, "%s: err_threshold of code 0 lies %g V from 0, past a slicer offset", source, err_threshold[0]);
    for (int k = 1; k < DAC_CODES; k++)
      if (err_threshold[k] <= err_threshold[k - 1]) $fatal(1, "%s: err_threshold of code %0d does not rise", source, k);
    if (tap_tau <= 0.0 || tap_delay <= 0.0) $fatal(1, "%s: tap_timing must be positive", source);
    if (clock_delay < 0.0 || aperture < 0.0) $fatal(1, "%s: clock delay and aperture must not be negative", source);
    if (clock_delay + 10.0 * jitter_rms >= UI - 2 * DT) $fatal(1, "%s: clock delay leaves no room before the next pin edge", source);
    if (aperture >= UI - 2 * DT) $fatal(1, "%s: aperture %g s is not below one UI", source, aperture);
    if (tap_delay - 0.69 * tap_tau <= clock_delay + aperture)
      $fatal(1, "%s: the tap step starts before its own decision", source);
    if (wake <= 0.0 || noise_rms < 0.0 || jitter_rms < 0.0) $fatal(1, "%s: bias, noise or jitter out of range", source);
  endfunction

  // static ctle curve, input-referred so that F'(0) stands for the linear gain
  function automatic real compress(int code, real linear, output bit clipped);
    real x;
    int low, high, middle;
    x = linear / comp_slope[code];
    clipped = 0;
    if (x <= comp_x[code][0]) begin
      clipped = x < comp_x[code][0];
      return comp_y[code][0];
    end
    if (x >= comp_x[code][comp_points[code] - 1]) begin
      clipped = x > comp_x[code][comp_points[code] - 1];
      return comp_y[code][comp_points[code] - 1];
    end
    low = 0;
    high = comp_points[code] - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (comp_x[code][middle] <= x) low = middle;
      else high = middle;
    end
    return comp_y[code][low] + (comp_y[code][high] - comp_y[code][low])
           * (x - comp_x[code][low]) / (comp_x[code][high] - comp_x[code][low]);
  endfunction

  // seeded gaussians, xorshift64 with a Box-Muller pair

  function automatic longint unsigned scramble(longint unsigned value);
    longint unsigned z;
    z = value + 64'h9e3779b97f4a7c15;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(ref longint unsigned state);
    longint unsigned s;
    s = state;
    s = s ^ (s << 13);
    s = s ^ (s >> 7);
    s = s ^ (s << 17);
    state = s;
    return real'(s >> 11) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(ref longint unsigned state);
    real u1, u2;
    u1 = 1.0 - uniform(state);
    u2 = uniform(state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // bench pin edges, phase in samples

  function automatic real ck6p_edge(real phase, longint index);
    return (phase + 2.0 * SAMPLES_PER_UI * index) * DT;
  endfunction

  // linear pulse at the summer output for one ctle code, one bit b = +1 from sample 0

  function automatic void summer_pulse(int code, ref real pulse [MAX_PULSE]);
    real pole, state, ctle;
    pole = 1.0 - $exp(-2.0 * 3.141592653589793 * summer_pole_hz * DT);
    state = 0.0;
    for (int n = 0; n < pulse_length; n++) begin
      ctle = 0.0;
      for (int m = 0; m < CTLE_TAPS && m <= n; m++) ctle += ctle_fir[code][m] * term_gain * channel_pulse[n - m];
      state += pole * (summer_gain * ctle - state);
      pulse[n] = state;
    end
  endfunction

  function automatic real pulse_at(ref real pulse [MAX_PULSE], input real samples);
    int n;
    real fraction;
    if (samples < 0.0 || samples >= pulse_length - 1) return 0.0;
    n = int'($floor(samples));
    fraction = samples - n;
    return pulse[n] + fraction * (pulse[n + 1] - pulse[n]);
  endfunction

  function automatic real pulse_peak(ref real pulse [MAX_PULSE]);
    int best;
    best = 0;
    for (int n = 1; n < pulse_length; n++) if (pulse[n] > pulse[best]) best = n;
    return real'(best);
  endfunction

  // prbs7, x^7 + x^6 + 1 from the all-ones register, each bit the new feedback bit

  function automatic logic [126:0] prbs7_sequence();
    logic [6:0] state;
    logic feedback;
    state = 7'h7f;
    for (int k = 0; k < 127; k++) begin
      feedback = state[6] ^ state[5];
      state = {state[5:0], feedback};
      prbs7_sequence[k] = feedback;
    end
  endfunction

  localparam logic [126:0] PRBS7_SEQUENCE = prbs7_sequence();

  function automatic bit prbs7_bit(longint index);
    return PRBS7_SEQUENCE[int'(index % 127)];
  endfunction

endpackage
