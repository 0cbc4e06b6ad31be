// ============================================================================
// tb_logic.sv              self-checking testbench of dq_ctrl on the model
// ============================================================================

`timescale 1ps/1fs

module tb_logic;
  import rnm_pkg::*;

  localparam real SerPeriodPs = 4 * UiPs;
  localparam int  ResetWords  = 16;
  localparam int  TrainLimit  = 20000;

  // ==========================================================================
  // Case from plusargs
  // ==========================================================================

  string case_name;
  int    fail_slicer;         // slicer whose offset is put beyond the trim
  int    run_words;           // word clocks after training
  real   shift_ui;            // strobe path delay added over the run, UI
  real   temp_start_c;
  real   temp_stop_c;
  real   step_pct;            // supply step at half the run, percent
  real   min_margin_ui;       // least margin to hold on live data
  int    insertion_steps;     // strobe insertion steps over one UI
  bit    find_cut;            // move the strobe until the eye is cut at code 0
  bit    bist;                // run the PRBS self-test with its error counters
  int    train_prbs;          // pattern for the insertion steps (0 PRBS7, 1 PRBS15, 2 PRBS31)
  bit    restart;             // a second bring-up started through the register
  real   srx_offset_mv;       // strobe_rx offset added to the model's own
  bit    fail_high;           // the failing slicer needs a trim beyond +31, not -32
  real   vreg_late_us;        // VREG and the ladder reach their level this late

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: no +case=NAME");
    if (!$value$plusargs("fail_slicer=%d", fail_slicer)) fail_slicer = -1;
    if (!$value$plusargs("run_words=%d", run_words)) run_words = 0;
    if (!$value$plusargs("shift_ui=%f", shift_ui)) shift_ui = 0.0;
    if (!$value$plusargs("temp_start=%f", temp_start_c)) temp_start_c = scalar("temp_c");
    if (!$value$plusargs("temp_stop=%f", temp_stop_c)) temp_stop_c = temp_start_c;
    if (!$value$plusargs("step_pct=%f", step_pct)) step_pct = 0.0;
    if (!$value$plusargs("min_margin=%f", min_margin_ui)) min_margin_ui = 0.2;
    if (!$value$plusargs("insertion_steps=%d", insertion_steps)) insertion_steps = 0;
    find_cut = $test$plusargs("find_cut");
    bist     = $test$plusargs("bist");
    restart  = $test$plusargs("restart");
    if (!$value$plusargs("train_prbs=%d", train_prbs)) train_prbs = 0;
    if (!$value$plusargs("srx_offset_mv=%f", srx_offset_mv)) srx_offset_mv = 0.0;
    if (!$value$plusargs("vreg_late_us=%f", vreg_late_us)) vreg_late_us = 0.0;
    fail_high = $test$plusargs("fail_high");
  end

  // ==========================================================================
  // Clocks and environment
  // ==========================================================================

  logic clk_ser  = 1'b0;
  logic clk_word = 1'b0;
  logic rst_n    = 1'b0;
  real  vdd_rx;
  real  temp_c;

  initial begin
    vdd_rx = scalar("vdd_v");
    temp_c = temp_start_c;
    #(SerPeriodPs);
    forever begin
      clk_ser = 1'b1;
      #(SerPeriodPs / 2);
      clk_ser = 1'b0;
      #(SerPeriodPs / 2);
    end
  end

  int ser_count = 0;
  always @(posedge clk_ser) begin
    if (ser_count % 4 == 0) clk_word = 1'b1;
    if (ser_count % 4 == 2) clk_word = 1'b0;
    ser_count += 1;
  end

  // ==========================================================================
  // Logic and model
  // ==========================================================================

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

  dq_ctrl u_ctrl (.*);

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

  // ==========================================================================
  // Checks
  // ==========================================================================

  int failures = 0;

  task automatic check(string name, bit condition, string value);
    $display("check %s = %s %s", name, condition ? "pass" : "FAIL", value);
    if (!condition) failures += 1;
  endtask

  // ==========================================================================
  // User data and its comparison
  // ==========================================================================

  localparam int History = 64;

  logic [7:0][15:0] sent [History];
  longint unsigned  data_state = 64'h2545_F491_4F6C_DD1D;
  int               word_clock = 0;
  int               latency = -1;
  longint           words_compared = 0;
  longint           word_errors = 0;

  function automatic logic [7:0][15:0] next_data();
    logic [7:0][15:0] value;
    for (int half = 0; half < 2; half++) begin
      data_state ^= data_state >> 12;
      data_state ^= data_state << 25;
      data_state ^= data_state >> 27;
      value[4*half +: 4] = 64'(data_state * 64'h2545_F491_4F6C_DD1D);
    end
    return value;
  endfunction

  function automatic bit same_data(logic [7:0][15:0] a, logic [7:0][15:0] b);
    for (int pin = 0; pin < 8; pin++)
      if (!cal_failed[2*pin] && !cal_failed[2*pin + 1] && a[pin] !== b[pin]) return 1'b0;
    return 1'b1;
  endfunction

  // The loop delay is found once, from the first valid word, and every later
  // valid word must then be the word sent that many clocks before.
  always @(posedge clk_word) begin
    word_clock += 1;
    tx_word <= next_data();
    sent[word_clock % History] = tx_word;
    if (rx_valid === 1'b1 && rst_n) begin
      if (latency < 0) begin
        for (int back = 2; back < History - 1; back++)
          if (latency < 0 && same_data(rx_word, sent[(word_clock - back) % History])) latency = back;
        if (latency < 0) begin
          word_errors += 1;
        end
      end else begin
        words_compared += 1;
        if (!same_data(rx_word, sent[(word_clock - latency) % History])) word_errors += 1;
      end
    end
  end

  // ==========================================================================
  // Register access
  // ==========================================================================

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_rd   = 1'b1;
    @(negedge clk_word);
    reg_rd   = 1'b0;
    @(negedge clk_word);
    value = reg_rdata;
  endtask

  // ==========================================================================
  // Model knobs
  // ==========================================================================

  // The model has no knob for these, so the testbench moves the strobe path
  // table and one slicer's offset through hierarchical references.
  real rise_base_ps [$];
  real fall_base_ps [$];

  task automatic shift_strobe_path(real shift_ps);
    for (int i = 0; i < rise_base_ps.size(); i++) begin
      u_slice.u_receiver.delay_rise_ps[i] = rise_base_ps[i] + shift_ps;
      u_slice.u_receiver.delay_fall_ps[i] = fall_base_ps[i] + shift_ps;
    end
  endtask

  // A late VREG slows the delay line and its ring. The slowdown falls
  // linearly from VregSlow to none at vreg_late_us.
  localparam real VregSlow = 0.25;
  real ring_delay_base_hz;

  task automatic apply_vreg(real slow);
    for (int i = 0; i < rise_base_ps.size(); i++) begin
      u_slice.u_receiver.delay_rise_ps[i] = rise_base_ps[i] * (1.0 + slow);
      u_slice.u_receiver.delay_fall_ps[i] = fall_base_ps[i] * (1.0 + slow);
    end
    u_slice.ring_delay_hz = ring_delay_base_hz / (1.0 + slow);
  endtask

  // Codes per UI of the model's delay line at the present supply and
  // temperature, from its table over the whole range
  function automatic real model_codes_per_ui();
    real first_ps, last_ps;
    first_ps = u_slice.u_receiver.path_delay_ps(1'b1, 0);
    last_ps  = u_slice.u_receiver.path_delay_ps(1'b1, 63);
    return UiPs * 63.0 / (last_ps - first_ps);
  endfunction

  // True where the code lies less than one UI of delay above code 0, half a
  // local code step allowed, so that no eye centre one UI earlier was in
  // reach. The model's delay table is piecewise linear with unequal slopes,
  // so a count of codes per UI averaged over the range does not bound it.
  function automatic bit first_eye(input int code);
    real above_ps, step_ps;
    above_ps = u_slice.u_receiver.path_delay_ps(1'b1, code) - u_slice.u_receiver.path_delay_ps(1'b1, 0);
    step_ps  = (code > 0) ? u_slice.u_receiver.path_delay_ps(1'b1, code) - u_slice.u_receiver.path_delay_ps(1'b1, code - 1)
                          : u_slice.u_receiver.path_delay_ps(1'b1, 1) - u_slice.u_receiver.path_delay_ps(1'b1, 0);
    return above_ps < UiPs + 0.5 * step_ps;
  endfunction

  // PW code whose pw_ring count over the ring window lies nearest the
  // target, from the model's ring frequencies; a tie takes the longer code.
  // Returns -1 where two codes lie within a count of a tie, because the
  // counter's own +-1 count then decides.
  function automatic int model_pw_code(input real target);
    real counts[8];
    int  code;
    for (int k = 0; k < 8; k++)
      counts[k] = item("ring_pw_out_hz", k) * u_ctrl.RingWindow * SerPeriodPs * 4.0 * 1e-12;
    code = 7;
    for (int k = 7; k >= 0; k--) if (counts[k] <= target) code = k;
    if (code > 0 && counts[code] <= target) begin
      if (magnitude((counts[code - 1] - target) - (target - counts[code])) < 1.0) return -1;
      if (counts[code - 1] - target < target - counts[code]) code = code - 1;
    end
    return code;
  endfunction

  // Slicers that failed calibration carry no data and are left out
  function automatic real least_margin();
    real least;
    least = 1.0e9;
    for (int k = 0; k < 16; k++)
      if (!cal_failed[k]) least = smaller(least, u_slice.u_receiver.slicer_margin_ui[k]);
    return least;
  endfunction

  // ==========================================================================
  // Trace of the sequence
  // ==========================================================================

  bit trace;
  int last_state = -1;

  initial trace = $test$plusargs("trace");

  always @(posedge clk_word) begin
    if (trace && u_ctrl.u_train_seq.point_start && u_ctrl.u_train_seq.state_q.name() == "SeqEdgeWait")
      $display("trace %0d probe edge %0d %s code %0d to %0d lo %0d hi %0d cut %0d %0d walk %0d pass %0d %0d", word_clock,
               u_ctrl.u_train_seq.edge_hi_q, u_ctrl.u_train_seq.probe_q.name(), u_ctrl.u_train_seq.probe_code_q,
               u_ctrl.u_train_seq.probe_code_d, u_ctrl.u_train_seq.lo_q, u_ctrl.u_train_seq.hi_q,
               u_ctrl.u_train_seq.lo_cut_q, u_ctrl.u_train_seq.hi_cut_q, u_ctrl.u_train_seq.walk_q,
               u_ctrl.u_train_seq.pass_even, u_ctrl.u_train_seq.pass_odd);
    if (trace && int'(u_ctrl.u_train_seq.state_q) != last_state) begin
      last_state = int'(u_ctrl.u_train_seq.state_q);
      $display("trace %0d state %s delay %0d vref %0d srx %0d pw %0d cal_failed %h margin %.3f",
               word_clock, u_ctrl.u_train_seq.state_q.name(), code_of(delay_therm), vref_code,
               $signed(srx_trim), pw_code, cal_failed, margin_ui);
      if (u_ctrl.u_train_seq.state_q.name() == "SeqTrimScan")
        $display("trace maps even %b odd %b", u_ctrl.u_train_seq.map_even_q, u_ctrl.u_train_seq.map_odd_q);
    end
  end

  // ==========================================================================
  // Run
  // ==========================================================================

  int  trained_at;
  int  delay_code;
  int  eye_lo, eye_hi;
  bit  lo_cut, hi_cut;
  real logic_cpu, truth_cpu;
  real live_margin;
  int  expected_pw;
  int  ring_logic;
  real ring_truth;
  int  units_used;
  bit  units_measured;

  function automatic int code_of(logic [62:0] therm);
    return $countones(therm);
  endfunction

  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_word);
    reg_addr  = address;
    reg_wdata = data;
    reg_wr    = 1'b1;
    @(negedge clk_word);
    reg_wr    = 1'b0;
  endtask

  // Waits for trained, then checks the codes, the margin and a short run of
  // user data under the given label.
  task automatic judge_training(string label);
    logic [15:0] status, value;
    trained_at = -1;
    for (int n = 0; n < TrainLimit + 2000 && trained_at < 0; n++) begin
      @(posedge clk_word);
      if (trained === 1'b1) trained_at = n;
    end
    read_register(6'h01, status);
    lo_cut = status[12];
    hi_cut = status[13];
    $display("%s_train_word_clocks = %0d", label, trained_at);
    check({label, "_trained"}, trained_at >= 0 && trained_at <= TrainLimit, $sformatf("%0d", trained_at));
    check({label, "_no_timeout"}, status[2] == 1'b0, $sformatf("status %h", status));
    if (trained_at < 0) return;

    read_register(6'h0D, value);
    logic_cpu = value / 16.0;
    truth_cpu = model_codes_per_ui();
    read_register(6'h0C, value);
    ring_logic = value;
    ring_truth = (ring_sel === 1'b1) ? 256.0 * 4.0 * SerPeriodPs / u_slice.ring_period_ps() : -1.0;
    read_register(6'h17, value);
    units_used     = value[11:0];
    units_measured = value[15];
    read_register(6'h0E, value);
    eye_lo = $signed(value[7:0]);
    eye_hi = $signed(value[15:8]);
    repeat (32) @(posedge clk_word);
    delay_code  = code_of(delay_therm);
    live_margin = least_margin();
    $display("%s_codes = delay %0d vref %0d pw %0d srx %0d", label, delay_code, vref_code, pw_code,
             $signed(srx_trim));
    $display("%s_eye = %0d %0d cut %0d %0d", label, eye_lo, eye_hi, lo_cut, hi_cut);
    $display("%s_codes_per_ui = %.2f model %.2f", label, logic_cpu, truth_cpu);
    $display("%s_ring_units = %0d measured %0d, ring count %0d model %.1f", label, units_used,
             units_measured, ring_logic, ring_truth);
    $display("%s_vmid = %0d status %h", label, vmid_code, status);
    check({label, "_ring_count"}, ring_truth > 0.0 && magnitude(ring_logic - ring_truth) <= 0.02 * ring_truth,
          $sformatf("%0d against %.1f", ring_logic, ring_truth));
    $display("%s_margin_ui = %.4f", label, live_margin);
    check({label, "_codes_per_ui"}, logic_cpu > 0.85 * truth_cpu && logic_cpu < 1.15 * truth_cpu,
          $sformatf("%.2f against %.2f", logic_cpu, truth_cpu));
    check({label, "_first_eye"}, first_eye(delay_code), $sformatf("code %0d", delay_code));
    check({label, "_margin"}, live_margin >= min_margin_ui, $sformatf("%.4f", live_margin));
    expected_pw = model_pw_code(real'(u_ctrl.u_train_seq.pw_target_i));
    check({label, "_pw_code"}, expected_pw < 0 || (rec ? pw_code == expected_pw : pw_code == 3'd0),
          $sformatf("code %0d against %0d", pw_code, expected_pw));

    latency        = -1;
    words_compared = 0;
    word_errors    = 0;
    repeat (256) @(posedge clk_word);
    check({label, "_data"}, word_errors == 0 && words_compared > 128,
          $sformatf("%0d errors in %0d words", word_errors, words_compared));
  endtask

  // Codes read back through the registers against the outputs
  task automatic judge_readback();
    logic [15:0] value, units_before, units_written;
    bit          same;
    read_register(6'h04, value);
    same = (value[5:0] == code_of(delay_therm));
    read_register(6'h05, value);
    same &= (value[5:0] == vref_code);
    read_register(6'h06, value);
    same &= (value[2:0] == pw_code);
    read_register(6'h07, value);
    same &= (value[4:0] == srx_trim);
    read_register(6'h03, value);
    same &= (value == cal_failed);
    for (int k = 0; k < 16; k++) begin
      read_register(6'(6'h20 + k), value);
      same &= (value[5:0] == slicer_trim[k]);
    end
    check("bringup_readback", same, "");

    // RING_UNITS saturates above its 12 bits, then takes its value back
    read_register(6'h14, units_before);
    write_register(6'h14, 16'h1234);
    read_register(6'h14, value);
    same = (value == 16'h0FFF);
    write_register(6'h14, 16'h0ABC);
    read_register(6'h14, units_written);
    same &= (units_written == 16'h0ABC);
    write_register(6'h14, units_before);
    check("bringup_ring_units_saturate", same, $sformatf("%h then %h", value, units_written));
  endtask

  // PRBS self-test: clean at the trained codes, counting with the delay
  // forced past the eye's closing edge through its override
  task automatic judge_bist();
    logic [15:0] even_count, odd_count, word_count;
    write_register(6'h02, 16'h0001);
    write_register(6'h00, 16'h001E);
    repeat (16) @(posedge clk_word);
    write_register(6'h08, 16'h0000);
    write_register(6'h09, 16'h0000);
    write_register(6'h0A, 16'h0000);
    repeat (512) @(posedge clk_word);
    read_register(6'h08, even_count);
    read_register(6'h09, odd_count);
    read_register(6'h0A, word_count);
    $display("bist_errors = %0d %0d %0d", even_count, odd_count, word_count);
    check("bringup_bist_clean", even_count == 0 && odd_count == 0 && word_count == 0,
          $sformatf("%0d %0d %0d", even_count, odd_count, word_count));

    write_register(6'h04, {2'b10, 6'(eye_hi <= 61 ? eye_hi + 2 : eye_lo - 2), 8'h00});
    repeat (128) @(posedge clk_word);
    read_register(6'h0A, word_count);
    check("bringup_bist_counts", word_count > 32, $sformatf("%0d", word_count));
    write_register(6'h04, 16'h0000);
    write_register(6'h00, 16'h000E);
    write_register(6'h02, 16'h0000);
    repeat (64) @(posedge clk_word);
  endtask

  // Training alone again, after the strobe path is moved
  task automatic retrain_from_sweep(real shift_ps);
    write_register(6'h00, 16'h002E);
    repeat (2) @(posedge clk_word);
    shift_strobe_path(shift_ps);
  endtask

  initial begin
    real   shift_ps;
    real   duty_ps;
    real   steps;
    logic [15:0] expected_failed, unsure;
    real   expected_move;
    int    start_code;
    int    tries;
    logic [15:0] value;

    #1;
    for (int i = 0; i < count("delay_codes"); i++) begin
      rise_base_ps.push_back(u_slice.u_receiver.delay_rise_ps[i]);
      fall_base_ps.push_back(u_slice.u_receiver.delay_fall_ps[i]);
    end
    ring_delay_base_hz = u_slice.ring_delay_hz;
    if (fail_slicer >= 0) begin
      u_slice.u_receiver.slicer_offset_v[fail_slicer] = (fail_high ? -40.0 : 40.0) *
                                                        scalar("slicer_trim_step_v");
    end
    u_slice.u_receiver.srx_offset_v = scalar("srx_offset_v") + 1e-3 * srx_offset_mv;
    $display("case = %s", case_name);
    if (vreg_late_us > 0.0) begin
      fork
        begin
          while ($realtime < vreg_late_us * 1e6) begin
            apply_vreg(VregSlow * (1.0 - $realtime / (vreg_late_us * 1e6)));
            #(4 * SerPeriodPs);
          end
          apply_vreg(0.0);
        end
      join_none
    end

    // Bring-up
    repeat (ResetWords) @(posedge clk_word);
    rst_n = 1'b1;
    judge_training("bringup");
    // A slicer must fail exactly when its offset lies beyond the trim's
    // reach, leaving aside those within 1.5 steps of either end
    expected_failed = '0;
    unsure          = '0;
    for (int k = 0; k < 16; k++) begin
      steps = -u_slice.u_receiver.slicer_offset_v[k] / scalar("slicer_trim_step_v");
      expected_failed[k] = (steps > 31.0) || (steps < -32.0);
      unsure[k]          = magnitude(steps - 31.0) < 1.5 || magnitude(steps + 32.0) < 1.5;
    end
    check("cal_failed", ((cal_failed ^ expected_failed) & ~unsure) == '0 &&
          (fail_slicer < 0 || cal_failed[fail_slicer]),
          $sformatf("%h against %h, unsure %h", cal_failed, expected_failed, unsure));
    if (trained_at >= 0) judge_readback();
    if (bist && trained_at >= 0) judge_bist();

    // Duty-cycle error of the sampling clocks left by the trim, from the
    // model's latest even and odd sampling instants
    duty_ps = u_slice.u_receiver.nominal_sample_ps[0] - u_slice.u_receiver.nominal_sample_ps[1];
    duty_ps = (duty_ps > 0.0) ? duty_ps - UiPs : duty_ps + UiPs;
    $display("bringup_srx = trim %0d duty error %.1f ps", $signed(srx_trim), duty_ps);
    check("bringup_srx_trim", magnitude(duty_ps) <= 1.5 * UiPs / model_codes_per_ui(),
          $sformatf("%.1f ps", duty_ps));

    if (restart) begin
      write_register(6'h00, 16'h000F);
      repeat (2) @(posedge clk_word);
      judge_training("restart");
      check("restart_cal_failed", ((cal_failed ^ expected_failed) & ~unsure) == '0,
            $sformatf("%h", cal_failed));
    end

    // Strobe insertion delay over one UI
    if (insertion_steps > 0) write_register(6'h02, 16'(train_prbs));
    for (int step = 1; step < insertion_steps; step++) begin
      shift_ps = UiPs * step / insertion_steps;
      retrain_from_sweep(shift_ps);
      judge_training($sformatf("insertion_%0d", step));
    end

    // An eye cut at code 0, found by moving the strobe path
    tries = 0;
    shift_ps = 0.0;
    while (find_cut && !(lo_cut && delay_code >= 2) && tries < 16) begin
      tries += 1;
      shift_ps = UiPs * tries / 16.0;
      retrain_from_sweep(shift_ps);
      judge_training($sformatf("cut_search_%0d", tries));
    end
    if (find_cut) check("eye_cut_at_0", lo_cut && delay_code >= 2, $sformatf("after %0d tries", tries));

    // Operation, with any drift
    if (run_words > 0 && trained === 1'b1) begin
      start_code     = code_of(delay_therm);
      live_margin    = 1.0e9;
      latency        = -1;
      words_compared = 0;
      word_errors    = 0;
      for (int n = 0; n < run_words; n++) begin
        @(posedge clk_word);
        if (shift_ui != 0.0) shift_strobe_path(shift_ps + shift_ui * UiPs * n / run_words);
        if (temp_stop_c != temp_start_c)
          temp_c = temp_start_c + (temp_stop_c - temp_start_c) * n / run_words;
        if (step_pct != 0.0 && n == run_words / 2) begin
          fork
            begin
              real from_v;
              from_v = vdd_rx;
              for (int i = 1; i <= 100; i++) begin
                #(100.0);
                vdd_rx = from_v * (1.0 + step_pct / 100.0 * i / 100.0);
              end
            end
          join_none
        end
        if (rx_valid === 1'b1) live_margin = smaller(live_margin, least_margin());
      end
      read_register(6'h12, value);
      expected_move = -shift_ui * model_codes_per_ui();
      $display("run_delay_code = %0d to %0d", start_code, code_of(delay_therm));
      // Each edge may lag by the drift of one retraining interval and a code
      // of probe quantisation, and the centre rounds down.
      if (shift_ui != 0.0)
        check("run_follow", magnitude(code_of(delay_therm) - start_code - expected_move) <=
                            3.0 + 2.0 * magnitude(expected_move) * 4096.0 / run_words,
              $sformatf("moved %0d codes against %.1f", code_of(delay_therm) - start_code, expected_move));
      $display("run_retrain_windows = %0d", value);
      $display("run_live_margin_ui = %.4f", live_margin);
      $display("run_words_compared = %0d", words_compared);
      $display("run_word_errors = %0d", word_errors);
      check("run_windows", value >= run_words / 4096 - 1, $sformatf("%0d", value));
      check("run_live_margin", live_margin >= min_margin_ui, $sformatf("%.4f", live_margin));
      check("run_data", word_errors == 0 && words_compared > run_words / 2,
            $sformatf("%0d errors in %0d words", word_errors, words_compared));
      read_register(6'h01, value);
      check("run_trained", value[2] == 1'b0 && trained === 1'b1, $sformatf("status %h", value));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
