// ============================================================================
// rnm_check.sv             Testbench of the slice model on fixed codes
// ============================================================================

`timescale 1ps/1fs

module rnm_check;
  import rnm_pkg::*;

  localparam real SerPeriodPs = 4 * UiPs;
  localparam int  WordsPerCode = 24;

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  logic             clk_ser = 1'b0;
  logic [7:0][3:0]  ser_d;
  logic [3:0]       strobe_d = 4'b0101;
  logic             oe = 1'b1;
  logic             rec = 1'b1;
  logic [2:0]       pw_code = 3'd4;
  logic [62:0]      delay_therm = '0;
  logic [5:0]       vref_code = 6'd32;
  logic [3:0]       vmid_code = 4'd8;
  logic [15:0]      slicer_cal = '0;
  logic [15:0][5:0] slicer_trim = '0;
  logic [4:0]       srx_trim = '0;
  logic             ring_en = 1'b0;
  logic             ring_sel = 1'b0;
  logic             div_rst_n = 1'b0;
  real              vdd_rx;
  real              temp_c;
  logic             clk_div;
  logic [7:0][3:0]  des_even, des_odd;
  logic [15:0]      slicer_q;
  logic             ring_out;
  real              margin_ui;
  real              eye_width_ui;
  int               failures = 0;

  slice_rnm u_slice (.*);

  initial begin
    vdd_rx = scalar("vdd_v");
    temp_c = scalar("temp_c");
    forever begin
      #(SerPeriodPs / 2) clk_ser = ~clk_ser;
    end
  end

  // strobe_d D0 goes first on the wire, so 4'b0101 sends 1010
  int sent_bit = 0;
  always @(posedge clk_ser) begin
    for (int k = 0; k < 4; k++)
      for (int pin = 0; pin < 8; pin++) ser_d[pin][k] <= prbs7_bit(sent_bit + k);
    sent_bit <= (sent_bit + 4) % PrbsPeriod;
  end

  // --------------------------------------------------------------------------
  // Self-synchronising check of one deserialiser stream
  // --------------------------------------------------------------------------

  // A decimated PRBS7 obeys the generator's own recurrence.
  bit  stream [$];
  int  stream_errors;

  always @(posedge clk_div) begin
    for (int k = 0; k < 4; k++) stream.push_back(des_even[0][k]);
    while (stream.size() > 7) begin
      if (stream.size() >= 8 && (stream[7] != (stream[0] ^ stream[1]))) stream_errors += 1;
      void'(stream.pop_front());
    end
  end

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  task automatic wait_words(int count);
    repeat (count * 4) @(posedge clk_ser);
  endtask

  task automatic check(bit condition, string text);
    if (!condition) begin
      failures += 1;
      $display("rnm_check FAIL: %s", text);
    end
  endtask

  initial begin
    longint errors_before;
    longint decisions_before;
    int     passing_first;
    int     passing_last;
    int     best_code;
    real    best_margin;
    real    margin_at [64];
    longint errors_at [64];
    int     toggles;
    int     edges;
    real    expected;

    wait_words(32);
    div_rst_n = 1'b1;
    wait_words(32);

    // delay sweep at mid VREF, one thermometer line per step
    passing_first = -1;
    passing_last  = -1;
    best_code     = 0;
    best_margin   = -1.0e9;
    for (int code = 0; code < 64; code++) begin
      delay_therm = 63'((64'(1) << code) - 1);
      wait_words(8);
      errors_before    = u_slice.errors;
      decisions_before = u_slice.decisions;
      wait_words(WordsPerCode - 8);
      errors_at[code] = u_slice.errors - errors_before;
      margin_at[code] = margin_ui;
      check(u_slice.decisions - decisions_before > 0, "no decisions at a code");
      $display("code %2d errors %5d margin_ui %8.4f", code, errors_at[code], margin_ui);
      if (margin_ui > best_margin) begin
        best_margin = margin_ui;
        best_code   = code;
      end
    end
    for (int code = 0; code < 64; code++)
      if (margin_at[code] > 0.05) begin
        check(errors_at[code] == 0, $sformatf("errors at code %0d with margin %f", code, margin_at[code]));
        if (passing_first < 0) passing_first = code;
        passing_last = code;
      end
    for (int code = 0; code < 64; code++)
      if (margin_at[code] < -0.05)
        check(errors_at[code] > 0, $sformatf("no errors at code %0d outside the eye", code));
    $display("rnm_check: best code %0d margin %.4f UI, eye %.4f UI, margin above 0.05 UI from %0d to %0d",
             best_code, best_margin, eye_width_ui, passing_first, passing_last);
    check(eye_width_ui > 0.3 && eye_width_ui < 1.0, "eye width implausible");

    // words at the best code
    for (int code = 63; code > best_code; code--) begin
      delay_therm = 63'((64'(1) << (code - 1)) - 1);
      wait_words(1);
    end
    wait_words(16);
    stream_errors = 0;
    wait_words(200);
    $display("rnm_check: deserialised PRBS7 errors on pin 0 even: %0d", stream_errors);
    check(stream_errors == 0, "deserialised stream is not PRBS7");

    // calibration: Q must flip where trim * step passes minus the offset
    slicer_cal = '1;
    for (int k = 0; k < 16; k++) begin
      toggles = 99;
      for (int code = -32; code < 32; code++) begin
        slicer_trim[k] = 6'(code);
        wait_words(1);
        if (!slicer_q[k] && toggles == 99) toggles = code;
      end
      expected = -u_slice.u_receiver.slicer_offset_v[k] / scalar("slicer_trim_step_v");
      $display("slicer %2d offset %7.2f mV, toggles at trim %3d, expected %6.2f",
               k, 1e3 * u_slice.u_receiver.slicer_offset_v[k], toggles, expected);
      if (expected > -31 && expected < 30)
        check(toggles >= expected - 2 && toggles <= expected + 2, "trim toggle away from the offset");
      slicer_trim[k] = '0;
    end
    slicer_cal = '0;

    // ring oscillators: edges of OUT over 1000 word clocks
    for (int select = 0; select < 2; select++) begin
      ring_sel = select[0];
      ring_en  = 1'b1;
      edges    = 0;
      fork
        begin
          forever @(posedge ring_out) edges += 1;
        end
        wait_words(1000);
      join_any
      disable fork;
      ring_en = 1'b0;
      expected = 1000 * 4 * SerPeriodPs * 1e-12 *
                 (select ? scalar("ring_delay_out_hz") : item("ring_pw_out_hz", pw_code));
      $display("ring %0d: %0d edges, expected %.1f", select, edges, expected);
      check(edges >= expected - 2 && edges <= expected + 2, "ring count off");
      wait_words(4);
    end

    $display("rnm_check failures = %0d", failures);
    if (failures != 0) $fatal(1, "rnm_check: %0d checks failed", failures);
    $finish;
  end

endmodule
