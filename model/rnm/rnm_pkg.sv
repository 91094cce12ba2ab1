// -----------------------------------------------------------------------------
// rnm_pkg.sv : model parameter file reader and shared helpers
// -----------------------------------------------------------------------------
`timescale 1ps / 1fs

package rnm_pkg;

  real   values[string];
  bit    loaded = 1'b0;
  string source = "";

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_number_char(byte c);
    return (c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E";
  endfunction

  // one "name value" pair a line, "#" starts a comment line
  function automatic void load(string path);
    int    fd, number;
    string line, tokens[$], token;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rnm: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      tokens.delete();
      token = "";
      for (int i = 0; i < line.len(); i++) begin
        if (is_space(line[i])) begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, string'(line[i])};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0 || tokens[0][0] == "#") continue;
      if (tokens.size() != 2)
        $fatal(1, "rnm: %s line %0d: expected 'name value', got '%s'", path, number, line);
      for (int i = 0; i < tokens[1].len(); i++)
        if (!is_number_char(tokens[1][i]))
          $fatal(1, "rnm: %s line %0d: garbled value '%s'", path, number, tokens[1]);
      if ($sscanf(tokens[1], "%f", value) == 0)
        $fatal(1, "rnm: %s line %0d: garbled value '%s'", path, number, tokens[1]);
      values[tokens[0]] = value;
    end
    $fclose(fd);
    loaded = 1'b1;
    source = path;
  endfunction

  function automatic void ensure_loaded();
    string path;
    if (loaded) return;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rnm: no +params=FILE given");
    load(path);
  endfunction

  // a missing name is an error, never a default
  function automatic real param(string name);
    ensure_loaded();
    if (!values.exists(name)) $fatal(1, "rnm: %s has no '%s'", source, name);
    return values[name];
  endfunction

  function automatic bit has(string name);
    ensure_loaded();
    return values.exists(name);
  endfunction

  // C_VTUNE of the lowest band that has one, zero when none has
  function automatic real first_cv();
    for (int b = 0; b < 32; b++)
      if (has($sformatf("cv_%0d", b))) return param($sformatf("cv_%0d", b));
    return 0.0;
  endfunction

  // The step case runs one band with preset codes, no calibration, standby
  // or restart: the names those need are not read there, and the file may
  // omit them.
  function automatic bit step_only();
    return $test$plusargs("step_only");
  endfunction

  function automatic real param_unless_step(string name, real unused);
    if (step_only()) return unused;
    return param(name);
  endfunction

  // bench knob from the command line, with its neutral value
  function automatic real knob(string name, real neutral);
    real value;
    string pattern;
    pattern = {name, "=%f"};
    if ($value$plusargs(pattern, value)) return value;
    return neutral;
  endfunction

  // ---------------------------------------------------------------------------
  // 6 x 6 matrix exponential for the filter's exact step
  // ---------------------------------------------------------------------------
  typedef real matrix_t[6][6];

  function automatic matrix_t multiply(matrix_t a, matrix_t b);
    matrix_t c;
    for (int i = 0; i < 6; i++)
      for (int j = 0; j < 6; j++) begin
        c[i][j] = 0.0;
        for (int k = 0; k < 6; k++) c[i][j] += a[i][k] * b[k][j];
      end
    return c;
  endfunction

  // scaling and squaring with a 12-term Taylor series
  function automatic matrix_t expm(matrix_t a, real h);
    matrix_t scaled, term, sum;
    real     norm;
    int      squarings;

    norm = 0.0;
    for (int i = 0; i < 6; i++) begin
      real row;
      row = 0.0;
      for (int j = 0; j < 6; j++) row += (a[i][j] < 0.0 ? -a[i][j] : a[i][j]);
      if (row > norm) norm = row;
    end
    norm = norm * h;
    squarings = 0;
    while (norm > 0.5) begin
      norm = norm / 2.0;
      squarings++;
    end
    for (int i = 0; i < 6; i++)
      for (int j = 0; j < 6; j++) scaled[i][j] = a[i][j] * h / real'(1 << squarings);
    for (int i = 0; i < 6; i++)
      for (int j = 0; j < 6; j++) begin
        sum[i][j]  = (i == j) ? 1.0 : 0.0;
        term[i][j] = sum[i][j];
      end
    for (int n = 1; n <= 12; n++) begin
      term = multiply(term, scaled);
      for (int i = 0; i < 6; i++)
        for (int j = 0; j < 6; j++) begin
          term[i][j] = term[i][j] / real'(n);
          sum[i][j] += term[i][j];
        end
    end
    for (int s = 0; s < squarings; s++) sum = multiply(sum, sum);
    return sum;
  endfunction

endpackage
