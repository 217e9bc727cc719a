module tx (
  input  logic       tick,
  input  longint     sample,
  input  logic [1:0] source,
  input  longint     pattern_start,
  output real        level,
  output longint     bit_index
);
  import lane_params::*;

  localparam logic [1:0] PRBS7 = 2'd1, PATTERN = 2'd2;
  localparam int MAX_PATTERN = 1 << 20;

  bit pattern [MAX_PATTERN];
  int pattern_length = 0;

  function automatic void load_pattern(string path);
    int fd;
    string word;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the bit file %s", path);
    pattern_length = 0;
    while ($fscanf(fd, "%s", word) == 1)
      for (int i = 0; i < word.len(); i++) begin
        if (word[i] != "0" && word[i] != "1") $fatal(1, "%s holds %s, not bits", path, word);
        if (pattern_length == MAX_PATTERN) $fatal(1, "%s holds more than %0d bits", path, MAX_PATTERN);
        pattern[pattern_length] = word[i] == "1";
        pattern_length++;
      end
    $fclose(fd);
    if (pattern_length == 0) $fatal(1, "%s holds no bits", path);
  endfunction

  // level of the bit that the next sample belongs to, 0 V when the transmitter is off
  initial begin
    level = 0.0;
    bit_index = 0;
  end

  always_ff @(posedge tick) begin
    longint next_bit;
    next_bit = (sample + 1) / longint'(SAMPLES_PER_UI);
    bit_index <= next_bit;
    case (source)
      PRBS7: level <= prbs7_bit(next_bit) ? 1.0 : -1.0;
      PATTERN:
        if (next_bit >= pattern_start && next_bit < pattern_start + longint'(pattern_length))
          level <= pattern[int'(next_bit - pattern_start)] ? 1.0 : -1.0;
        else
          level <= 0.0;
      default: level <= 0.0;
    endcase
  end
endmodule
