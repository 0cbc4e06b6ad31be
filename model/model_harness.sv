// ============================================================================
// model_harness.sv         Logic on the slice model, training and drift
// ============================================================================

`timescale 1ps/1fs

module model_harness;
  import rnm_pkg::*;

  localparam real SerPeriodPs   = 4 * UiPs;     // CK0, 320 MHz
  localparam int  ResetWords    = 16;
  localparam real StepEdgePs    = 10000.0;      // supply step edge

  // --------------------------------------------------------------------------
  // Run plan from plusargs
  // --------------------------------------------------------------------------

  // +drift=1 trains at the ramp's start temperature, then ramps temp_c from
  // +temp_start to +temp_stop over +ramp_words word clocks and steps vdd_rx
  // by +step_pct halfway. Without it the run stops once trained is asserted.
  int    drift_run;
  int    train_limit_words;
  int    ramp_words;
  int    trace_every;
  real   vdd_start_v;
  real   temp_start_c;
  real   temp_stop_c;
  real   step_pct;
  string trace_path;
  int    trace_fd;

  initial begin
    if (!$value$plusargs("drift=%d", drift_run)) drift_run = 0;
    if (!$value$plusargs("train_limit=%d", train_limit_words)) train_limit_words = 40000;
    if (!$value$plusargs("ramp_words=%d", ramp_words)) ramp_words = 200000;
    if (!$value$plusargs("trace_every=%d", trace_every)) trace_every = 16;
    if (!$value$plusargs("vdd=%f", vdd_start_v)) vdd_start_v = scalar("vdd_v");
    if (!$value$plusargs("temp_start=%f", temp_start_c)) temp_start_c = scalar("temp_c");
    if (!$value$plusargs("temp_stop=%f", temp_stop_c)) temp_stop_c = 105.0;
    if (!$value$plusargs("step_pct=%f", step_pct)) step_pct = -5.0;
    trace_fd = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      if (trace_fd == 0) $fatal(1, "model_harness: cannot write %s", trace_path);
      $fdisplay(trace_fd, "word_clock phase temp_c vdd_rx_v pw_code delay_code vref_code srx_trim errors decisions margin_ui trained rx_valid");
    end
  end

  // --------------------------------------------------------------------------
  // Clocks and environment
  // --------------------------------------------------------------------------

  logic clk_ser  = 1'b0;
  logic clk_word = 1'b0;
  logic rst_n    = 1'b0;
  real  vdd_rx;
  real  temp_c;

  initial begin
    vdd_rx = vdd_start_v;
    temp_c = temp_start_c;
    #(SerPeriodPs);
    forever begin
      clk_ser = 1'b1;
      #(SerPeriodPs / 2);
      clk_ser = 1'b0;
      #(SerPeriodPs / 2);
    end
  end

  // clk_word rises with every fourth rising edge of clk_ser
  int ser_count = 0;
  always @(posedge clk_ser) begin
    if (ser_count % 4 == 0) clk_word = 1'b1;
    if (ser_count % 4 == 2) clk_word = 1'b0;
    ser_count += 1;
  end

  // --------------------------------------------------------------------------
  // Logic and model
  // --------------------------------------------------------------------------

  logic [7:0][15:0] tx_word;
  logic [7:0][15:0] rx_word;
  logic             rx_valid;
  logic             reg_wr = 1'b0;
  logic             reg_rd = 1'b0;
  logic [5:0]       reg_addr = '0;
  logic [15:0]      reg_wdata = '0;
  logic [15:0]      reg_rdata;
  logic [7:0][3:0]  ser_d;
  logic [3:0]       strobe_d;
  logic [7:0][3:0]  des_even, des_odd;
  logic             oe, rec;
  logic [2:0]       pw_code;
  logic [62:0]      delay_therm;
  logic [5:0]       vref_code;
  logic [3:0]       vmid_code;
  logic [15:0]      slicer_cal;
  logic [15:0][5:0] slicer_trim;
  logic [15:0]      slicer_q;
  logic [4:0]       srx_trim;
  logic             ring_en, ring_sel, ring_out;
  logic             div_rst_n;
  logic             clk_div;
  logic             trained;
  logic [15:0]      cal_failed;
  real              margin_ui;
  real              eye_width_ui;

  dq_ctrl u_ctrl (
    .clk_word    (clk_word),
    .clk_ser     (clk_ser),
    .clk_div     (clk_div),
    .rst_n       (rst_n),
    .tx_word     (tx_word),
    .rx_word     (rx_word),
    .rx_valid    (rx_valid),
    .reg_wr      (reg_wr),
    .reg_rd      (reg_rd),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .ser_d       (ser_d),
    .strobe_d    (strobe_d),
    .des_even    (des_even),
    .des_odd     (des_odd),
    .oe          (oe),
    .rec         (rec),
    .pw_code     (pw_code),
    .delay_therm (delay_therm),
    .vref_code   (vref_code),
    .vmid_code   (vmid_code),
    .slicer_cal  (slicer_cal),
    .slicer_trim (slicer_trim),
    .slicer_q    (slicer_q),
    .srx_trim    (srx_trim),
    .ring_en     (ring_en),
    .ring_sel    (ring_sel),
    .ring_out    (ring_out),
    .div_rst_n   (div_rst_n),
    .trained     (trained),
    .cal_failed  (cal_failed)
  );

  slice_rnm u_slice (
    .clk_ser      (clk_ser),
    .ser_d        (ser_d),
    .strobe_d     (strobe_d),
    .oe           (oe),
    .rec          (rec),
    .pw_code      (pw_code),
    .delay_therm  (delay_therm),
    .vref_code    (vref_code),
    .vmid_code    (vmid_code),
    .slicer_cal   (slicer_cal),
    .slicer_trim  (slicer_trim),
    .srx_trim     (srx_trim),
    .ring_en      (ring_en),
    .ring_sel     (ring_sel),
    .div_rst_n    (div_rst_n),
    .vdd_rx       (vdd_rx),
    .temp_c       (temp_c),
    .clk_div      (clk_div),
    .des_even     (des_even),
    .des_odd      (des_odd),
    .slicer_q     (slicer_q),
    .ring_out     (ring_out),
    .margin_ui    (margin_ui),
    .eye_width_ui (eye_width_ui)
  );

  // --------------------------------------------------------------------------
  // User data
  // --------------------------------------------------------------------------

  // PRBS7 on every pin, bit 0 first on the wire
  int user_bit = 0;
  always @(posedge clk_word) begin
    for (int k = 0; k < 16; k++)
      for (int pin = 0; pin < 8; pin++) tx_word[pin][k] <= prbs7_bit(user_bit + k);
    user_bit <= (user_bit + 16) % PrbsPeriod;
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  int     word_clock = 0;
  int     trained_at = -1;
  int     ramp_start = -1;
  real    least_margin_ui = 1.0e9;
  real    margin_at_step_ui = 1.0e9;
  real    half_eye_ui = 0.0;
  real    step_path_ui = 0.0;
  real    step_vref_ui = 0.0;
  real    step_vmid_ui = 0.0;
  longint last_errors = 0;
  longint last_decisions = 0;

  function automatic int delay_code_of(logic [62:0] therm);
    return $countones(therm);
  endfunction

  task automatic trace_line(string phase);
    if (trace_fd == 0) return;
    $fdisplay(trace_fd, "%0d %s %.3f %.5f %0d %0d %0d %0d %0d %0d %.5f %0d %0d",
              word_clock, phase, temp_c, vdd_rx, pw_code, delay_code_of(delay_therm), vref_code,
              $signed(srx_trim), u_slice.errors - last_errors,
              u_slice.decisions - last_decisions, margin_ui, trained, rx_valid);
    last_errors    = u_slice.errors;
    last_decisions = u_slice.decisions;
  endtask

  task automatic step_supply(real to_v);
    real from_v;
    from_v = vdd_rx;
    for (int i = 1; i <= 100; i++) begin
      #(StepEdgePs / 100);
      vdd_rx = from_v + (to_v - from_v) * i / 100.0;
    end
  endtask

  int live_words = 0;

  always @(posedge clk_word) begin
    word_clock += 1;
    live_words = rx_valid === 1'b1 ? live_words + 1 : 0;
    if (word_clock == ResetWords) rst_n <= 1'b1;

    if (trained_at < 0 && trained === 1'b1 && rst_n) begin
      trained_at = word_clock - ResetWords;
      if (drift_run) ramp_start = word_clock;
    end

    if (ramp_start >= 0) begin
      if (word_clock == ramp_start) half_eye_ui = 0.5 * eye_width_ui;
      temp_c = temp_start_c + (temp_stop_c - temp_start_c) * (word_clock - ramp_start) / ramp_words;
      if (word_clock - ramp_start == ramp_words / 2)
        fork step_supply(vdd_start_v * (1.0 + step_pct / 100.0)); join_none
      if (word_clock - ramp_start == ramp_words / 2 + 64) margin_at_step_ui = margin_ui;
      // Retraining windows probe the eye edges on purpose, so only the live
      // sampling point, while rx_valid has been high for two word clocks, counts.
      if (word_clock > ramp_start && live_words >= 2) least_margin_ui = smaller(least_margin_ui, margin_ui);
      // The supply terms are taken from the step on, at the codes in use.
      if (word_clock - ramp_start >= ramp_words / 2) begin
        step_path_ui = larger(step_path_ui, u_slice.supply_path_ui);
        step_vref_ui = larger(step_vref_ui, u_slice.supply_vref_ui);
        step_vmid_ui = larger(step_vmid_ui, u_slice.supply_vmid_ui);
      end
    end

    if (word_clock % trace_every == 0)
      trace_line(trained_at < 0 ? "train" : (ramp_start >= 0 ? "drift" : "done"));

    if (trained_at < 0 && word_clock - ResetWords > train_limit_words) begin
      $display("model_harness: trained not asserted within %0d word clocks", train_limit_words);
      report();
      $fatal(1, "model_harness: training timed out");
    end
    if (trained_at >= 0 && (!drift_run || word_clock - ramp_start >= ramp_words)) begin
      report();
      $finish;
    end
  end

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  task automatic report();
    $display("train_word_clocks = %0d", trained_at);
    if (drift_run) begin
      $display("drift_margin_ui = %.5f", least_margin_ui);
      $display("margin_after_step_ui = %.5f", margin_at_step_ui);
      $display("drift_half_eye_ui = %.5f", half_eye_ui);
      $display("drift_strobe_step_ui = %.5f", step_path_ui);
      $display("drift_vref_step_ui = %.5f", step_vref_ui);
      $display("drift_vmid_step_ui = %.5f", step_vmid_ui);
    end
    $display("pw_code = %0d", pw_code);
    $display("delay_code = %0d", delay_code_of(delay_therm));
    $display("vref_code = %0d", vref_code);
    $display("vmid_code = %0d", vmid_code);
    $display("srx_trim = %0d", $signed(srx_trim));
    for (int k = 0; k < 16; k++) $display("slicer_trim_%0d = %0d", k, $signed(slicer_trim[k]));
    $display("cal_failed = %0d", $countones(cal_failed));
    $display("margin_ui = %.5f", margin_ui);
    $display("eye_width_ui = %.5f", eye_width_ui);
    $display("model_errors = %0d", u_slice.errors);
    $display("model_decisions = %0d", u_slice.decisions);
    $display("driver_energy_pj_per_edge = %.5f",
             u_slice.rising_edges > 0 ? u_slice.energy_j / u_slice.rising_edges * 1e12 : 0.0);
    for (int line = 0; line < 9; line++) $display("store_%0d_v = %.4f", line, u_slice.store_v[line]);
    if (trace_fd != 0) $fclose(trace_fd);
  endtask

endmodule
