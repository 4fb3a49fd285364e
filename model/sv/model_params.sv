// Model parameters

`timescale 1ns / 1fs

package model_params;

  string corner;
  real f_ref;
  real ratio;
  real f_band[16];
  real k_acq;
  real k_gear_b;
  real k_gear_c;
  real k_track;
  real centre_gear_b;
  real centre_gear_c;
  real centre_track;
  real k_trim;
  real k_vfine;
  real dac_lsb;
  real dac_mid;
  real tau_dac;
  real push_ripple;
  real push_phase;
  real tdc_step;
  real div_delay;
  real sampler_offset;
  real sampler_delay;
  real sampler_noise;
  real ref_path_sens;
  real ref_path_phase;
  real out_path_sens;
  real out_path_phase;
  real bias_start;

  localparam int NAMES = 43;
  localparam string REAL_NAMES [26] = '{"f_ref", "ratio", "k_acq", "k_gear_b", "k_gear_c", "k_track",
    "centre_gear_b", "centre_gear_c", "centre_track", "k_trim", "k_vfine", "dac_lsb", "dac_mid", "tau_dac", "push_ripple", "push_phase", "tdc_step",
    "div_delay", "sampler_offset", "sampler_delay", "sampler_noise", "ref_path_sens", "ref_path_phase",
    "out_path_sens", "out_path_phase", "bias_start"};

  // Check that a token is a plain decimal number
  // $sscanf reads "1.5x" as 1.5, so every character is checked first.
  function automatic bit is_number(string token);
    bit digits = 0;
    if (token.len() == 0)
      return 0;
    for (int i = 0; i < token.len(); i++) begin
      byte c = token[i];
      if (c >= "0" && c <= "9")
        digits = 1;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-"))
        return 0;
    end
    return digits;
  endfunction

  // Split a line at blanks
  // $sscanf's count differs between simulators when fields run out.
  function automatic void split(string line, ref string tokens[$]);
    string token;
    tokens.delete();
    token = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (token.len() > 0) tokens.push_back(token);
        token = "";
      end else
        token = {token, string'(line[i])};
    end
    if (token.len() > 0) tokens.push_back(token);
  endfunction

  function automatic real to_real(string name, string token, string path, int line_number);
    real value;
    if (!is_number(token) || $sscanf(token, "%f", value) != 1)
      $fatal(1, "%s:%0d: value '%s' of %s is not a number", path, line_number, token, name);
    return value;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Read one "name value" pair a line
  function automatic void load(string path);
    int fd;
    int line_number = 0;
    string tokens[$];
    int seen [string];
    string line;
    string name;
    string token;
    real value;
    int band;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open model parameter file '%s'", path);

    while ($fgets(line, fd) > 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      split(line, tokens);
      if (tokens.size() == 0)
        continue;
      if (tokens.size() != 2)
        $fatal(1, "%s:%0d: expected 'name value', got '%s'", path, line_number, line);
      name = tokens[0];
      token = tokens[1];
      if (seen.exists(name))
        $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
      seen[name] = line_number;

      if (name == "corner") begin
        if (token != "typ" && token != "slow" && token != "fast")
          $fatal(1, "%s:%0d: unknown corner '%s'", path, line_number, token);
        corner = token;
        continue;
      end

      value = to_real(name, token, path, line_number);
      if (name.len() > 7 && name.substr(0, 6) == "f_band_") begin
        if ($sscanf(name.substr(7, name.len() - 1), "%d", band) != 1 || band < 0 || band > 15
            || !is_number(name.substr(7, name.len() - 1)))
          $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
        f_band[band] = value;
        continue;
      end

      case (name)
        "f_ref":          f_ref = value;
        "ratio":          ratio = value;
        "k_acq":          k_acq = value;
        "k_gear_b":       k_gear_b = value;
        "k_gear_c":       k_gear_c = value;
        "k_track":        k_track = value;
        "centre_gear_b":  centre_gear_b = value;
        "centre_gear_c":  centre_gear_c = value;
        "centre_track":   centre_track = value;
        "k_trim":         k_trim = value;
        "k_vfine":        k_vfine = value;
        "dac_lsb":        dac_lsb = value;
        "dac_mid":        dac_mid = value;
        "tau_dac":        tau_dac = value;
        "push_ripple":    push_ripple = value;
        "push_phase":     push_phase = value;
        "tdc_step":       tdc_step = value;
        "div_delay":      div_delay = value;
        "sampler_offset": sampler_offset = value;
        "sampler_delay":  sampler_delay = value;
        "sampler_noise":  sampler_noise = value;
        "ref_path_sens":  ref_path_sens = value;
        "ref_path_phase": ref_path_phase = value;
        "out_path_sens":  out_path_sens = value;
        "out_path_phase": out_path_phase = value;
        "bias_start":     bias_start = value;
        default: $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
      endcase
    end
    $fclose(fd);

    if (!seen.exists("corner")) $fatal(1, "%s: corner missing", path);
    for (int b = 0; b < 16; b++)
      if (!seen.exists($sformatf("f_band_%0d", b))) $fatal(1, "%s: f_band_%0d missing", path, b);
    foreach (REAL_NAMES[i])
      if (!seen.exists(REAL_NAMES[i])) $fatal(1, "%s: %s missing", path, REAL_NAMES[i]);
    if (seen.num() != NAMES)
      $fatal(1, "%s: %0d of the %0d names given", path, seen.num(), NAMES);

    // Check the ranges the models rely on
    if (f_ref <= 0 || ratio != 32)
      $fatal(1, "%s: f_ref must be positive and ratio 32", path);
    if (tdc_step <= 0 || tau_dac <= 0 || dac_lsb <= 0 || k_acq <= 0 || k_vfine <= 0)
      $fatal(1, "%s: tdc_step, tau_dac, dac_lsb, k_acq and k_vfine must be positive", path);
    if (sampler_noise < 0 || div_delay < 0 || sampler_delay < 0 || bias_start < 0)
      $fatal(1, "%s: sampler_noise, div_delay, sampler_delay and bias_start must not be negative", path);
    // Refuse a centre that no varactor resting between its two states can give
    // Half a step is the limit in principle; the whole step leaves room for
    // the error of the short runs that measure it.
    if (k_gear_b <= 0 || k_gear_c <= 0 || k_track <= 0)
      $fatal(1, "%s: k_gear_b, k_gear_c and k_track must be positive", path);
    if (magnitude(centre_gear_b) > k_gear_b || magnitude(centre_gear_c) > k_gear_c
        || magnitude(centre_track) > k_track)
      $fatal(1, "%s: a gear's centre lies more than its step from the gear-off frequency", path);
    for (int b = 1; b < 16; b++)
      if (f_band[b] <= f_band[b - 1])
        $fatal(1, "%s: f_band_%0d is not above f_band_%0d", path, b, b - 1);

    $display("model: parameters of corner %s from %s", corner, path);
  endfunction

  // Read the time in seconds
  // In Verilator 5.046, $realtime is truncated to whole time units when it is scaled
  // in the same expression, so it is copied to a real first.
  function automatic real now_seconds();
    real t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  // DCO frequency at the lock point
  function automatic real f_dco();
    return ratio * f_ref;
  endfunction

endpackage
