package flaro_params;
  timeunit 1s;
  timeprecision 1fs;

  localparam int CODES = 16;
  localparam int DEFAULT_CODE = 8;
  localparam real NEVER = 1.0e30;

  typedef struct {
    real vdd;
    real tau_a;
    real tau_b;
    real leak_a;
    real leak_b;
    real start_a;
    real start_b;
    real offset;
    real loop_a [CODES];
    real loop_b [CODES];
    real stall;
    real ratio_a [CODES];
    real ratio_b [CODES];
    real tx [CODES];
    real coarse_tau_a [CODES];
    real coarse_tau_b [CODES];
    real coarse_tx [CODES];
  } params_t;

  localparam string KEYS [17] = '{"vdd", "tau_a", "tau_b", "leak_a", "leak_b", "start_a", "start_b",
                                  "offset", "loop_a", "loop_b", "stall", "ratio_a", "ratio_b", "tx",
                                  "coarse_tau_a", "coarse_tau_b", "coarse_tx"};

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  // decimal number: sign, digits with an optional point, optional exponent
  function automatic bit is_number(string s);
    int i = 0;
    int digits = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      digits = 0;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && is_digit(s[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic void split(string line, ref string words [$]);
    int i = 0;
    int first;
    words.delete();
    while (i < line.len()) begin
      while (i < line.len() && is_space(line[i])) i++;
      if (i == line.len()) break;
      first = i;
      while (i < line.len() && !is_space(line[i])) i++;
      words.push_back(line.substr(first, i - 1));
    end
  endfunction

  function automatic int count_of(string key);
    return key == "loop_a" || key == "loop_b" || key == "ratio_a" || key == "ratio_b" || key == "tx"
           || key == "coarse_tau_a" || key == "coarse_tau_b" || key == "coarse_tx" ? CODES : 1;
  endfunction

  function automatic bit known(string key);
    foreach (KEYS[k]) if (KEYS[k] == key) return 1;
    return 0;
  endfunction

  function automatic void store(ref params_t p, input string key, input int index, input real value);
    case (key)
      "vdd":     p.vdd = value;
      "tau_a":   p.tau_a = value;
      "tau_b":   p.tau_b = value;
      "leak_a":  p.leak_a = value;
      "leak_b":  p.leak_b = value;
      "start_a": p.start_a = value;
      "start_b": p.start_b = value;
      "offset":  p.offset = value;
      "loop_a":  p.loop_a[index] = value;
      "loop_b":  p.loop_b[index] = value;
      "stall":   p.stall = value;
      "ratio_a": p.ratio_a[index] = value;
      "ratio_b": p.ratio_b[index] = value;
      "tx":      p.tx[index] = value;
      "coarse_tau_a": p.coarse_tau_a[index] = value;
      "coarse_tau_b": p.coarse_tau_b[index] = value;
      "coarse_tx":    p.coarse_tx[index] = value;
      default:   $fatal(1, "flaro_params: no field for key %s", key);
    endcase
  endfunction

  function automatic void require(bit condition, string file, string message);
    if (!condition) $fatal(1, "%s: %s", file, message);
  endfunction

  function automatic void check_ranges(params_t p, string file);
    require(p.vdd > 0, file, $sformatf("vdd %g is not positive", p.vdd));
    require(p.tau_a > 0, file, $sformatf("tau_a %g is not positive", p.tau_a));
    require(p.tau_b > 0, file, $sformatf("tau_b %g is not positive", p.tau_b));
    require(p.stall > 0, file, $sformatf("stall %g is not positive", p.stall));
    for (int k = 0; k < CODES; k++) begin
      require(p.loop_a[k] >= 0, file, $sformatf("loop_a at code %0d is %g, negative", k, p.loop_a[k]));
      require(p.loop_b[k] >= 0, file, $sformatf("loop_b at code %0d is %g, negative", k, p.loop_b[k]));
      require(p.ratio_a[k] > 0 && p.ratio_a[k] < 1, file,
              $sformatf("ratio_a at code %0d is %g, not between 0 and 1", k, p.ratio_a[k]));
      require(p.ratio_b[k] > 0 && p.ratio_b[k] < 1, file,
              $sformatf("ratio_b at code %0d is %g, not between 0 and 1", k, p.ratio_b[k]));
      require(p.tx[k] >= 0, file, $sformatf("tx at code %0d is %g, negative", k, p.tx[k]));
      require(p.coarse_tau_a[k] > 0, file,
              $sformatf("coarse_tau_a at coarse code %0d is %g, not positive", k, p.coarse_tau_a[k]));
      require(p.coarse_tau_b[k] > 0, file,
              $sformatf("coarse_tau_b at coarse code %0d is %g, not positive", k, p.coarse_tau_b[k]));
      require(p.coarse_tx[k] > 0, file,
              $sformatf("coarse_tx at coarse code %0d is %g, not positive", k, p.coarse_tx[k]));
    end
  endfunction

  // The coarse code scales each arm's tau and the delay stage's tx by the ratio of its measured
  // table to the default code's; the ratio is taken first, so that the default code is exact.
  function automatic real tau_a_at(params_t p, logic [3:0] ctrim);
    return p.tau_a * (p.coarse_tau_a[ctrim] / p.coarse_tau_a[DEFAULT_CODE]);
  endfunction

  function automatic real tau_b_at(params_t p, logic [3:0] ctrim);
    return p.tau_b * (p.coarse_tau_b[ctrim] / p.coarse_tau_b[DEFAULT_CODE]);
  endfunction

  function automatic real tx_at(params_t p, logic [3:0] trim, logic [3:0] ctrim);
    return p.tx[trim] * (p.coarse_tx[ctrim] / p.coarse_tx[DEFAULT_CODE]);
  endfunction

  // a missing, repeated or unknown key, a bad number or a wrong count stops the run
  function automatic params_t read(string file);
    params_t p;
    int fd;
    int line_number = 0;
    int seen [string];
    string line;
    string words [$];
    string where;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "flaro_params: cannot open parameter file '%s'", file);
    while ($fgets(line, fd) != 0) begin
      line_number++;
      where = $sformatf("%s:%0d", file, line_number);
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      require(known(words[0]), where, $sformatf("unknown key %s", words[0]));
      require(!seen.exists(words[0]), where, $sformatf("key %s repeated (first on line %0d)",
                                                       words[0], seen.exists(words[0]) ? seen[words[0]] : 0));
      seen[words[0]] = line_number;
      require(words.size() - 1 == count_of(words[0]), where,
              $sformatf("key %s takes %0d value(s), found %0d", words[0], count_of(words[0]), words.size() - 1));
      for (int k = 1; k < words.size(); k++) begin
        require(is_number(words[k]), where, $sformatf("value '%s' of %s is not a number", words[k], words[0]));
        value = words[k].atoreal();
        require(value - value == 0, where, $sformatf("value '%s' of %s is not finite", words[k], words[0]));
        store(p, words[0], k - 1, value);
      end
    end
    $fclose(fd);
    foreach (KEYS[k]) require(seen.exists(KEYS[k]), file, $sformatf("key %s missing", KEYS[k]));
    check_ranges(p, file);
    return p;
  endfunction

endpackage
