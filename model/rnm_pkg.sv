// ============================================================================
// rnm_pkg.sv               Parameters and helpers of the slice models
// ============================================================================

`timescale 1ps/1fs

package rnm_pkg;

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------

  localparam real UiPs         = 781.25;
  localparam int  PrbsPeriod   = 127;
  localparam int  ShiftLeft    = 42;
  localparam int  ShiftRight   = 85;
  localparam int  HistoryUi    = 256;

  // --------------------------------------------------------------------------
  // Parameter table
  // --------------------------------------------------------------------------

  // Every entry of the file reads "name count value...", and a line that
  // starts with # is a comment.
  typedef real real_queue [$];

  real   table_values[string][$];
  bit    loaded = 0;
  string source_path;

  function automatic void load();
    int    fd;
    int    status;
    int    length;
    real   value;
    string key;
    string rest;

    if (loaded) return;
    if (!$value$plusargs("params=%s", source_path))
      $fatal(1, "rnm_pkg: no +params=FILE given");
    fd = $fopen(source_path, "r");
    if (fd == 0) $fatal(1, "rnm_pkg: cannot open %s", source_path);

    while (!$feof(fd)) begin
      status = $fscanf(fd, "%s", key);
      if (status != 1) break;
      if (key.substr(0, 0) == "#") begin
        status = $fgets(rest, fd);
        continue;
      end
      status = $fscanf(fd, "%d", length);
      if (status != 1 || length < 1) $fatal(1, "rnm_pkg: %s has no count", key);
      if (table_values.exists(key)) $fatal(1, "rnm_pkg: %s is given twice", key);
      for (int i = 0; i < length; i++) begin
        status = $fscanf(fd, "%f", value);
        if (status != 1) $fatal(1, "rnm_pkg: %s is short of values", key);
        table_values[key].push_back(value);
      end
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  function automatic int count(string name);
    load();
    if (!table_values.exists(name)) $fatal(1, "rnm_pkg: %s is not in %s", name, source_path);
    return table_values[name].size();
  endfunction

  function automatic real item(string name, int index);
    if (index < 0 || index >= count(name))
      $fatal(1, "rnm_pkg: %s has no item %0d", name, index);
    return table_values[name][index];
  endfunction

  function automatic real scalar(string name);
    if (count(name) != 1) $fatal(1, "rnm_pkg: %s is not a scalar", name);
    return table_values[name][0];
  endfunction

  function automatic real magnitude(real a);
    return a < 0.0 ? -a : a;
  endfunction

  function automatic real larger(real a, real b);
    return a > b ? a : b;
  endfunction

  function automatic real smaller(real a, real b);
    return a < b ? a : b;
  endfunction

  // --------------------------------------------------------------------------
  // Patterns
  // --------------------------------------------------------------------------

  // PRBS7 (x^7 + x^6 + 1) from seed 0x7F, first bit the register's top bit
  bit prbs7_table [PrbsPeriod];
  bit prbs7_ready = 0;

  function automatic bit prbs7_bit(int index);
    bit [6:0] state;
    if (!prbs7_ready) begin
      state = 7'h7F;
      for (int k = 0; k < PrbsPeriod; k++) begin
        prbs7_table[k] = state[6];
        state          = {state[5:0], state[6] ^ state[5]};
      end
      prbs7_ready = 1;
    end
    return prbs7_table[index % PrbsPeriod];
  endfunction

  // --------------------------------------------------------------------------
  // Random numbers
  // --------------------------------------------------------------------------

  // xorshift64* with a fixed seed, so that a run repeats exactly
  longint unsigned random_state = 64'h9E37_79B9_7F4A_7C15;

  function automatic void seed(int unsigned value);
    random_state = 64'h9E37_79B9_7F4A_7C15 ^ (64'(value) * 64'hBF58_476D_1CE4_E5B9);
    if (random_state == 0) random_state = 1;
  endfunction

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545_F491_4F6C_DD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Box-Muller, unit variance
  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
