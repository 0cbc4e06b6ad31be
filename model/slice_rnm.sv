// ============================================================================
// slice_rnm.sv             Byte slice model, eight DQ and the strobe
// ============================================================================

`timescale 1ps/1fs

module slice_rnm
  import rnm_pkg::*;
(
  input  logic                clk_ser,
  input  logic [7:0][3:0]     ser_d,
  input  logic [3:0]          strobe_d,
  input  logic                oe,
  input  logic                rec,
  input  logic [2:0]          pw_code,
  input  logic [62:0]         delay_therm,
  input  logic [5:0]          vref_code,
  input  logic [3:0]          vmid_code,
  input  logic [15:0]         slicer_cal,
  input  logic [15:0][5:0]    slicer_trim,
  input  logic [4:0]          srx_trim,
  input  logic                ring_en,
  input  logic                ring_sel,
  input  logic                div_rst_n,
  input  real                 vdd_rx,
  input  real                 temp_c,

  output logic                clk_div,
  output logic [7:0][3:0]     des_even,
  output logic [7:0][3:0]     des_odd,
  output logic [15:0]         slicer_q,
  output logic                ring_out,
  output real                 margin_ui,
  output real                 eye_width_ui
);

  localparam int  Pins      = 8;
  localparam int  Lines     = 9;
  localparam int  Slicers   = 16;
  localparam real ClockQPs  = 100.0;       // deser4 CLKDIV to Q

  // --------------------------------------------------------------------------
  // Transmitter and channel
  // --------------------------------------------------------------------------

  logic [Lines-1:0][3:0] line_d;
  longint                newest_ui;
  real                   origin_ps;
  logic [Lines-1:0]      wire_bits [HistoryUi];
  real                   shared_shift_v [HistoryUi][Lines];
  real                   store_v [Lines];
  real                   energy_j;
  longint                rising_edges;

  always_comb begin
    for (int pin = 0; pin < Pins; pin++) line_d[pin] = ser_d[pin];
    line_d[Pins] = strobe_d;
  end

  // The PW code counts as chosen once the logic turns from a pw_ring count
  // back to delay_ring. The delay_ring counts of bring-up come before the
  // PW search, so they do not arm it, and a new bring-up disarms it at its
  // divider reset, well ahead of the search, because the search's first
  // code and its turn to pw_ring come on the same word clock.
  logic pw_settled = 1'b0;
  logic pw_counted = 1'b0;
  always @(posedge ring_en) if (!ring_sel) pw_counted = 1'b1;
  always @(negedge div_rst_n) begin
    pw_settled = 1'b0;
    pw_counted = 1'b0;
  end
  always @(posedge ring_sel) pw_settled <= #1 pw_counted;

  dq_driver_rnm #(.Lines(Lines)) u_driver (
    .clk_ser        (clk_ser),
    .line_d         (line_d),
    .oe             (oe),
    .rec            (rec),
    .pw_code        (pw_code),
    .pw_settled     (pw_settled),
    .newest_ui      (newest_ui),
    .origin_ps      (origin_ps),
    .wire_bits      (wire_bits),
    .shared_shift_v (shared_shift_v),
    .store_v        (store_v),
    .energy_j       (energy_j),
    .rising_edges   (rising_edges)
  );

  logic sample_even, sample_odd;
  real  sampled_even_v [Pins];
  real  sampled_odd_v [Pins];
  logic sampled_even_done, sampled_odd_done;
  logic strobe_far;
  real  strobe_slew_v_per_ps;
  real  eye_threshold_v [Slicers+3];
  logic eye_request, eye_done;
  real  eye_open_ps [Slicers+3];
  real  eye_close_ps [Slicers+3];

  channel_rnm #(.Pins(Pins), .Lines(Lines), .Thresholds(Slicers + 3)) u_channel (
    .newest_ui            (newest_ui),
    .origin_ps            (origin_ps),
    .wire_bits            (wire_bits),
    .shared_shift_v       (shared_shift_v),
    .sample_even          (sample_even),
    .sample_odd           (sample_odd),
    .sampled_even_v       (sampled_even_v),
    .sampled_odd_v        (sampled_odd_v),
    .sampled_even_done    (sampled_even_done),
    .sampled_odd_done     (sampled_odd_done),
    .strobe_far           (strobe_far),
    .strobe_slew_v_per_ps (strobe_slew_v_per_ps),
    .eye_threshold_v      (eye_threshold_v),
    .eye_request          (eye_request),
    .eye_open_ps          (eye_open_ps),
    .eye_close_ps         (eye_close_ps),
    .eye_done             (eye_done)
  );

  // --------------------------------------------------------------------------
  // Receiver
  // --------------------------------------------------------------------------

  logic            strobe_out;
  logic [Pins-1:0] even_q, odd_q;
  logic            decided_even, decided_odd;
  real             vref_v;
  real             supply_path_ui, supply_vref_ui, supply_vmid_ui;
  longint          decisions, errors;

  receiver_rnm #(.Pins(Pins), .Lines(Lines), .Slicers(Slicers)) u_receiver (
    .strobe_far           (strobe_far),
    .strobe_slew_v_per_ps (strobe_slew_v_per_ps),
    .delay_therm          (delay_therm),
    .vref_code            (vref_code),
    .vmid_code            (vmid_code),
    .slicer_cal           (slicer_cal),
    .slicer_trim          (slicer_trim),
    .srx_trim             (srx_trim),
    .vdd_rx               (vdd_rx),
    .temp_c               (temp_c),
    .newest_ui            (newest_ui),
    .origin_ps            (origin_ps),
    .wire_bits            (wire_bits),
    .sample_even          (sample_even),
    .sample_odd           (sample_odd),
    .sampled_even_v       (sampled_even_v),
    .sampled_odd_v        (sampled_odd_v),
    .sampled_even_done    (sampled_even_done),
    .sampled_odd_done     (sampled_odd_done),
    .eye_threshold_v      (eye_threshold_v),
    .eye_request          (eye_request),
    .eye_open_ps          (eye_open_ps),
    .eye_close_ps         (eye_close_ps),
    .eye_done             (eye_done),
    .strobe_out           (strobe_out),
    .even_q               (even_q),
    .odd_q                (odd_q),
    .decided_even         (decided_even),
    .decided_odd          (decided_odd),
    .slicer_q             (slicer_q),
    .margin_ui            (margin_ui),
    .eye_width_ui         (eye_width_ui),
    .vref_v               (vref_v),
    .supply_path_ui       (supply_path_ui),
    .supply_vref_ui       (supply_vref_ui),
    .supply_vmid_ui       (supply_vmid_ui),
    .decisions            (decisions),
    .errors               (errors)
  );

  // --------------------------------------------------------------------------
  // div4 and deser4
  // --------------------------------------------------------------------------

  logic [1:0]      divide_count;
  logic [Pins-1:0][3:0] even_shift, odd_shift;
  logic [62:0]     therm_at_edge;

  initial begin
    clk_div       = 1'b0;
    divide_count  = '0;
    even_shift    = '0;
    odd_shift     = '0;
    des_even      = '0;
    des_odd       = '0;
    therm_at_edge = '0;
  end

  // Synchronous reset on the delayed strobe, as in the cell
  always @(posedge strobe_out) begin
    if (!div_rst_n) begin
      divide_count = '0;
      clk_div      = 1'b0;
    end else begin
      divide_count = divide_count + 2'd1;
      if (divide_count[0] == 1'b0) clk_div = ~clk_div;
    end
  end

  // Q0 is the oldest of the four decisions
  always @(decided_even)
    for (int pin = 0; pin < Pins; pin++) even_shift[pin] = {even_q[pin], even_shift[pin][3:1]};

  always @(decided_odd)
    for (int pin = 0; pin < Pins; pin++) odd_shift[pin] = {odd_q[pin], odd_shift[pin][3:1]};

  always @(posedge clk_div) begin
    logic [Pins-1:0][3:0] even_word, odd_word;
    even_word = even_shift;
    odd_word  = odd_shift;
    #(ClockQPs);
    des_even = even_word;
    des_odd  = odd_word;
  end

  // The logic moves at most one thermometer line per divided clock.
  always @(posedge clk_div) begin
    assert ($countones(delay_therm ^ therm_at_edge) <= 1)
      else $error("slice_rnm: delay_therm moved %0d lines in one clk_div",
                  $countones(delay_therm ^ therm_at_edge));
    therm_at_edge = delay_therm;
  end

  // --------------------------------------------------------------------------
  // Ring oscillators
  // --------------------------------------------------------------------------

  // f = f_ref / ((1 + S * dVDD/VDD) * (1 + K_T * (T - T_ref))), OUT already
  // divided by 16 in the cell
  real ring_pw_hz [8];          // pw_ring OUT per PW code
  real ring_delay_hz;           // delay_ring OUT
  real ring_delay_s;            // delay_ring period per relative supply step
  real ring_delay_k_t;          // delay_ring period per C, relative
  real ring_pw_k_t;             // pw_ring period per C, relative
  real ring_vdd_v;
  real ring_temp_c;

  initial begin
    for (int code = 0; code < 8; code++) ring_pw_hz[code] = item("ring_pw_out_hz", code);
    ring_delay_hz  = scalar("ring_delay_out_hz");
    ring_delay_s   = scalar("ring_delay_supply_coefficient");
    ring_delay_k_t = scalar("ring_delay_temp_coefficient_per_c");
    ring_pw_k_t    = scalar("ring_pw_temp_coefficient_per_c");
    ring_vdd_v     = scalar("vdd_v");
    ring_temp_c    = scalar("temp_c");
    ring_out       = 1'b0;
  end

  function automatic real ring_period_ps();
    real frequency_hz;
    real stretch;
    if (ring_sel) begin
      frequency_hz = ring_delay_hz;
      stretch      = (1.0 + ring_delay_s * (vdd_rx / ring_vdd_v - 1.0))
                   * (1.0 + ring_delay_k_t * (temp_c - ring_temp_c));
    end else begin
      frequency_hz = ring_pw_hz[pw_code];
      stretch      = 1.0 + ring_pw_k_t * (temp_c - ring_temp_c);
    end
    assert (frequency_hz > 0.0 && stretch > 0.0) else $fatal(1, "slice_rnm: ring frequency");
    return 1e12 / frequency_hz * stretch;
  endfunction

  always begin
    if (ring_en) #(0.5 * ring_period_ps()) ring_out = ring_en ? ~ring_out : 1'b0;
    else begin
      ring_out = 1'b0;
      @(ring_en);
    end
  end

endmodule
