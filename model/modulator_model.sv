// Modulator loop, real-number model

module modulator_model;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam int PARAMETER_COUNT = 22;

  string names [PARAMETER_COUNT] = '{
    "temp_c", "vref",
    "cs1", "coff1", "ci1", "cp1", "gain1", "beta1", "eps1", "vos1", "vn_ota1_v2",
    "cs2", "coff2", "ci2", "cd2", "cp2", "gain2", "beta2", "eps2", "vos2", "vn_ota2_v2",
    "voc"};
  real values [PARAMETER_COUNT];
  bit given [PARAMETER_COUNT];

  // loop terms
  real temp_c, vref, voc;
  real cs1, coff1, ci1, cp1, gain1, beta1, eps1, vos1, vn_ota1_v2;
  real cs2, coff2, ci2, cd2, cp2, gain2, beta2, eps2, vos2, vn_ota2_v2;
  real a1, b1, a2, b2;
  real lambda1, lambda2, g1, g2, sigma1, sigma2;

  // loop state
  real u, v1, v2, x1, x2;
  integer y;

  // run settings
  string params_path, out_path, states_path;
  integer clocks, seed, hold_y;
  real dc, amplitude_dbfs, amplitude, cycles;
  bit tone;

  function automatic int parameter_index(string name);
    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic string trimmed(string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic bit is_name(string text);
    byte character;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!((character >= "a" && character <= "z") || (character >= "0" && character <= "9")
            || character == "_"))
        return 0;
    end
    return 1;
  endfunction

  task automatic read_parameters(string path);
    integer fd, line_number, equals, index, count;
    string line, name, text, extra;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;

      // drop comment and blanks
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      line = trimmed(line);
      if (line.len() == 0) continue;

      // split name = value
      equals = -1;
      for (int i = 0; i < line.len() && equals < 0; i++)
        if (line[i] == "=") equals = i;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "%s line %0d: expected 'name = value', got '%s'", path, line_number, line);
      name = trimmed(line.substr(0, equals - 1));
      text = trimmed(line.substr(equals + 1, line.len() - 1));
      if (!is_name(name))
        $fatal(1, "%s line %0d: '%s' is not a parameter name", path, line_number, name);
      count = $sscanf(text, "%g%s", value, extra);
      if (count != 1)
        $fatal(1, "%s line %0d: value of %s is not a number: '%s'", path, line_number, name, text);

      // store by name
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
      if (given[index])
        $fatal(1, "%s line %0d: parameter %s given twice", path, line_number, name);
      values[index] = value;
      given[index] = 1;
    end
    $fclose(fd);

    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (!given[i]) $fatal(1, "%s: missing parameter %s", path, names[i]);
  endtask

  function automatic real value_of(string name);
    return values[parameter_index(name)];
  endfunction

  // draw a Gaussian pair by Box-Muller
  // Uniform draws are offset by half a step so that the logarithm never sees zero.
  task automatic draw_gaussians(output real first, output real second);
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(($unsigned($random(seed)) + 0.5) / 4294967296.0));
    angle = 2.0 * PI * ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    first = radius * $cos(angle);
    second = radius * $sin(angle);
  endtask

  initial begin
    integer out_fd, states_fd;

    // read plusargs
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=PATH is required");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out=PATH is required");
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 65536;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (clocks < 1) $fatal(1, "+clocks=%0d must be at least 1", clocks);
    if (!$value$plusargs("hold_y=%d", hold_y)) hold_y = 0;
    if (hold_y != 0 && hold_y != 1 && hold_y != -1) $fatal(1, "+hold_y=%0d must be 1 or -1", hold_y);

    // select the input
    tone = $value$plusargs("amplitude_dbfs=%f", amplitude_dbfs);
    if ($value$plusargs("dc=%f", dc)) begin
      if (tone) $fatal(1, "+dc and +amplitude_dbfs exclude each other");
    end else
      dc = 0.0;
    if (tone && !$value$plusargs("cycles=%f", cycles)) $fatal(1, "+amplitude_dbfs needs +cycles=K");

    // read parameters
    read_parameters(params_path);
    temp_c = value_of("temp_c");
    vref = value_of("vref");
    voc = value_of("voc");
    cs1 = value_of("cs1");
    coff1 = value_of("coff1");
    ci1 = value_of("ci1");
    cp1 = value_of("cp1");
    gain1 = value_of("gain1");
    beta1 = value_of("beta1");
    eps1 = value_of("eps1");
    vos1 = value_of("vos1");
    vn_ota1_v2 = value_of("vn_ota1_v2");
    cs2 = value_of("cs2");
    coff2 = value_of("coff2");
    ci2 = value_of("ci2");
    cd2 = value_of("cd2");
    cp2 = value_of("cp2");
    gain2 = value_of("gain2");
    beta2 = value_of("beta2");
    eps2 = value_of("eps2");
    vos2 = value_of("vos2");
    vn_ota2_v2 = value_of("vn_ota2_v2");
    if (cs1 <= 0 || coff1 <= 0 || ci1 <= 0 || cs2 <= 0 || coff2 <= 0 || ci2 <= 0 || cd2 <= 0)
      $fatal(1, "%s: capacitors must be positive", params_path);
    if (cp1 < 0 || cp2 < 0) $fatal(1, "%s: cp1 and cp2 must not be negative", params_path);
    if (gain1 <= 0 || gain2 <= 0 || beta1 <= 0 || beta2 <= 0)
      $fatal(1, "%s: gains and betas must be positive", params_path);
    if (vn_ota1_v2 < 0 || vn_ota2_v2 < 0) $fatal(1, "%s: noise variances must not be negative", params_path);
    if (temp_c < -273.15) $fatal(1, "%s: temp_c = %g C is below absolute zero", params_path, temp_c);

    // set coefficients
    a1 = cs1 / ci1;
    b1 = cs1 / ci1;
    a2 = cs2 / ci2;
    b2 = cd2 / ci2;

    // set poles and gain errors
    lambda1 = 1.0 - (cs1 + cp1) / (ci1 * gain1);
    // Cd2 shares the second summing node with Cs2 while it integrates, so it leaks too.
    lambda2 = 1.0 - (cs2 + cd2 + cp2) / (ci2 * gain2);
    g1 = (1.0 - 1.0 / (gain1 * beta1)) * (1.0 - eps1);
    g2 = (1.0 - 1.0 / (gain2 * beta2)) * (1.0 - eps2);

    // set sampled noise
    sigma1 = $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) / cs1
                   + 2.0 * BOLTZMANN * (temp_c + 273.15) / coff1 + vn_ota1_v2);
    sigma2 = $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) / cs2
                   + 2.0 * BOLTZMANN * (temp_c + 273.15) / coff2 + vn_ota2_v2);

    amplitude = 10.0 ** (amplitude_dbfs / 20.0) * vref;
    $display("model: a1 %.6f b1 %.6f a2 %.6f b2 %.6f", a1, b1, a2, b2);
    $display("model: lambda1 %.9f lambda2 %.9f g1 %.9f g2 %.9f", lambda1, lambda2, g1, g2);
    $display("model: sigma1 %.4e V sigma2 %.4e V", sigma1, sigma2);
    if (tone)
      $display("model: %0d clocks, tone %.2f dBFS, %.3f cycles, seed %0d", clocks, amplitude_dbfs, cycles, seed);
    else
      $display("model: %0d clocks, dc %.6f of full scale, seed %0d", clocks, dc, seed);

    // open outputs
    out_fd = $fopen(out_path, "w");
    if (out_fd == 0) $fatal(1, "cannot write %s", out_path);
    states_fd = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states_fd = $fopen(states_path, "w");
      if (states_fd == 0) $fatal(1, "cannot write %s", states_path);
    end

    // reset state
    x1 = 0.0;
    x2 = 0.0;
    y = (hold_y != 0) ? hold_y : 1;

    for (int n = 0; n < clocks; n++) begin
      // form input
      if (tone)
        u = amplitude * $sin(2.0 * PI * cycles * n / clocks);
      else
        u = dc * vref;

      // draw noise
      draw_gaussians(v1, v2);
      v1 = sigma1 * v1;
      v2 = sigma2 * v2;

      // step first integrator
      x1 = lambda1 * x1 + g1 * (a1 * (u + vos1 + v1) - b1 * vref * y);

      // step second integrator
      x2 = lambda2 * x2 + g2 * (a2 * (x1 + vos2 + v2) - b2 * vref * y);

      // decide
      if (hold_y != 0)
        y = hold_y;
      else
        y = (x2 + voc >= 0.0) ? 1 : -1;

      // write decision
      $fdisplay(out_fd, "%0d", y > 0);
      if (states_fd != 0) $fdisplay(states_fd, "%0d %.12e %.12e %0d", n + 1, x1, x2, y);
    end

    $fclose(out_fd);
    if (states_fd != 0) $fclose(states_fd);
    $display("model: wrote %0d decisions to %s", clocks, out_path);
    $finish;
  end

endmodule
