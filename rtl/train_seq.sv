// ============================================================================
// train_seq.sv             bring-up sequencer, eye training and retraining
// ============================================================================

module train_seq
  import dq_pkg::*;
#(
  parameter int unsigned SettleClocks  = 8,
  parameter int unsigned CountClocks   = 16,
  parameter int unsigned StepLimit     = 1024,
  parameter int unsigned RetrainClocks = 4096,
  parameter int unsigned RecountEvery  = 8,
  parameter int unsigned WalkLimit     = 8,
  parameter int unsigned MinEye        = 3,
  parameter int unsigned VrefStep      = 4,
  parameter int unsigned RingShift     = 8,
  parameter int unsigned ResumeClocks  = 16
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  // Control
  input  logic                  start_i,
  input  logic                  train_i,
  input  logic                  retrain_en_i,
  input  logic                  bist_i,
  input  logic [15:0]           pw_target_i,
  input  logic [15:0]           ring_units_i,

  // Observations
  input  logic                  err_even_i,
  input  logic                  err_odd_i,
  input  logic                  stream_valid_i,
  input  logic                  delay_ready_i,
  input  logic                  vref_ready_i,
  input  logic                  ring_done_i,
  input  logic [15:0]           ring_count_i,
  input  logic                  cal_busy_i,
  input  logic                  aligned_i,

  // Actions
  output tx_mode_e              tx_mode_o,
  output logic                  strobe_en_o,
  output logic                  div_rst_no,
  output logic                  oe_o,
  output logic                  rec_o,
  output logic [CodeBits-1:0]   delay_code_o,
  output logic [CodeBits-1:0]   vref_code_o,
  output logic [2:0]            pw_code_o,
  output logic [4:0]            srx_trim_o,
  output logic [3:0]            vmid_code_o,
  output logic                  ring_en_o,
  output logic                  ring_sel_o,
  output logic                  ring_start_o,
  output logic                  cal_start_o,
  output logic                  align_clear_o,
  output logic                  align_search_o,
  output logic                  trained_o,
  output logic                  rx_valid_o,

  // Results
  output logic                  busy_o,
  output logic                  timeout_o,
  output logic [4:0]            timeout_step_o,
  output logic                  srx_fail_o,
  output logic                  eye_lost_o,
  output logic                  clamped_o,
  output logic [15:0]           ring_pw_count_o,
  output logic [15:0]           ring_delay_count_o,
  output logic [9:0]            codes_per_ui_o,
  output logic [7:0]            eye_fraction_o,
  output logic signed [7:0]     eye_lo_o,
  output logic signed [7:0]     eye_hi_o,
  output logic                  eye_lo_cut_o,
  output logic                  eye_hi_cut_o,
  output logic [CodeBits-1:0]   vref_lo_o,
  output logic [CodeBits-1:0]   vref_hi_o,
  output logic [15:0]           train_clocks_o,
  output logic [15:0]           retrain_count_o,
  output logic [63:0]           map_even_o,
  output logic [63:0]           map_odd_o
);

  localparam logic [CodeBits-1:0] VrefMid   = 6'd32;
  localparam logic [2:0]          PwDefault = 3'd3;
  localparam logic [3:0]          VmidMid   = 4'd8;
  localparam logic [7:0]          RingWarmup = 8'd4;

  // ==========================================================================
  // States
  // ==========================================================================

  typedef enum logic [4:0] {
    SeqIdle,
    SeqDivReset,
    SeqPreamble,
    SeqPwCount,
    SeqDelayCount,
    SeqCalibrate,
    SeqSweep,
    SeqTrimScan,
    SeqTrimProbe,
    SeqWidthScan,
    SeqPickScan,
    SeqDivide,
    SeqVrefDown,
    SeqVrefUp,
    SeqEdgeStart,
    SeqEdgeWait,
    SeqCentre,
    SeqAlign,
    SeqTrained,
    SeqRecount,
    SeqResume,
    SeqHalt
  } seq_state_e;

  typedef enum logic [1:0] {
    PointIdle,
    PointMove,
    PointSettle,
    PointCount
  } point_state_e;

  typedef enum logic [2:0] {
    TrimStart,
    TrimUpToEqual,
    TrimUpToEven,
    TrimDownToEqual,
    TrimDownToOdd
  } trim_phase_e;

  typedef enum logic [2:0] {
    ProbeBoundary,
    ProbeInside,
    ProbeOutside,
    ProbeWalkOut,
    ProbeWalkIn
  } probe_e;

  // ==========================================================================
  // Point measurement
  // ==========================================================================

  // A point waits for the delay and VREF codes to arrive, lets the analog
  // settle, then counts errors of the even and odd slicers apart.
  point_state_e point_q, point_d;
  logic [4:0]   point_timer_q;
  logic         point_err_even_q, point_err_odd_q;
  logic         point_start;
  logic         point_done;
  logic         pass_even, pass_odd, pass_both;

  always_comb begin
    point_d = point_q;
    unique case (point_q)
      PointIdle:   if (point_start) point_d = PointMove;
      PointMove:   if (delay_ready_i && vref_ready_i) point_d = PointSettle;
      PointSettle: if (point_timer_q == 5'(SettleClocks - 1)) point_d = PointCount;
      PointCount: begin
        if (point_timer_q == 5'(CountClocks - 1)) begin
          if (point_start) point_d = PointMove;
          else             point_d = PointIdle;
        end
      end
      default:     point_d = PointIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      point_q          <= PointIdle;
      point_timer_q    <= '0;
      point_err_even_q <= 1'b0;
      point_err_odd_q  <= 1'b0;
    end else begin
      point_q       <= point_d;
      point_timer_q <= (point_d != point_q) ? '0 : point_timer_q + 5'd1;
      if (point_q == PointSettle) begin
        point_err_even_q <= 1'b0;
        point_err_odd_q  <= 1'b0;
      end else if (point_q == PointCount) begin
        point_err_even_q <= point_err_even_q | err_even_i | !stream_valid_i;
        point_err_odd_q  <= point_err_odd_q  | err_odd_i  | !stream_valid_i;
      end
    end
  end

  assign point_done = (point_q == PointCount) && (point_timer_q == 5'(CountClocks - 1));
  assign pass_even  = !(point_err_even_q | err_even_i | !stream_valid_i);
  assign pass_odd   = !(point_err_odd_q  | err_odd_i  | !stream_valid_i);
  assign pass_both  = pass_even && pass_odd;

  // ==========================================================================
  // Registers of the sequence
  // ==========================================================================

  seq_state_e          state_q, state_d;
  logic [9:0]          timer_q, timer_d;
  logic [7:0]          count_q, count_d;
  logic                progress;

  logic [CodeBits-1:0] delay_q, delay_d;
  logic [CodeBits-1:0] vref_q, vref_d;
  logic [2:0]          pw_q, pw_d;
  logic [2:0]          pw_lo_q, pw_lo_d, pw_hi_q, pw_hi_d;
  logic signed [4:0]   srx_q, srx_d;
  logic [3:0]          vmid_q, vmid_d;
  logic                ring_sel_q, ring_sel_d;
  logic [15:0]         ring_pw_q, ring_pw_d;
  logic [15:0]         ring_above_q, ring_above_d;   // count of the last code found above the target
  logic [15:0]         ring_delay_q, ring_delay_d;
  logic [9:0]          cpu_q, cpu_d;
  logic [63:0]         map_even_q, map_even_d, map_odd_q, map_odd_d;

  // Run scanner
  logic [6:0]          scan_q, scan_d;
  logic                scan_prev_q, scan_prev_d;
  logic [6:0]          run_start_q, run_start_d;
  logic                have_pass_q, have_pass_d, have_fail_q, have_fail_d;
  logic [6:0]          pass_len_q, pass_len_d, fail_len_q, fail_len_d;
  logic [10:0]         width_q, width_d;
  logic [7:0]          fraction_q, fraction_d;
  logic [11:0]         remainder_q, remainder_d;
  logic                picked_q, picked_d;

  // Eye
  logic signed [7:0]   lo_q, lo_d, hi_q, hi_d;
  logic                lo_cut_q, lo_cut_d, hi_cut_q, hi_cut_d;
  logic [CodeBits-1:0] vref_lo_q, vref_lo_d, vref_hi_q, vref_hi_d;
  logic                fine_q, fine_d;

  // Strobe receiver trim
  logic [5:0]          edge_even_q, edge_even_d, edge_odd_q, edge_odd_d;
  logic                rising_q, rising_d;
  logic                have_even_q, have_even_d, have_odd_q, have_odd_d;
  logic [6:0]          best_q, best_d;
  trim_phase_e         trim_phase_q, trim_phase_d;
  logic signed [4:0]   trim_start_q, trim_start_d;
  logic signed [4:0]   zone_lo_q, zone_lo_d, zone_hi_q, zone_hi_d;
  logic                from_equal_q, from_equal_d;
  logic                trim_up, trim_down, trim_done;
  logic signed [5:0]   zone_sum;
  logic                odd_ahead, even_ahead;

  // Edge probes
  logic                edge_hi_q, edge_hi_d;
  probe_e              probe_q, probe_d;
  logic signed [7:0]   probe_code_q, probe_code_d;
  logic [3:0]          walk_q, walk_d;
  logic                windowed_q, windowed_d;

  // Retraining and results
  logic [12:0]         retrain_timer_q, retrain_timer_d;
  logic [15:0]         windows_q, windows_d;
  logic                recount_q, recount_d;
  logic [15:0]         train_clocks_q, train_clocks_d;
  logic                trained_q, trained_d;
  logic                timeout_q, timeout_d;
  logic [4:0]          timeout_step_q, timeout_step_d;
  logic                srx_fail_q, srx_fail_d;
  logic                eye_lost_q, eye_lost_d;
  logic                clamped_q, clamped_d;

  // ==========================================================================
  // Derived values
  // ==========================================================================

  // Eye width in codes at the present codes per UI
  logic [17:0]        width_product;
  logic signed [7:0]  width_codes;
  logic signed [7:0]  lo_effective, hi_effective;
  logic signed [8:0]  centre_sum;
  logic signed [7:0]  centre_raw;
  logic [CodeBits-1:0] centre;
  logic               centre_clamped;

  assign width_product = fraction_q * cpu_q;
  assign width_codes   = $signed({1'b0, width_product[17:12]}) + $signed({7'd0, width_product[11]});

  always_comb begin
    lo_effective = lo_cut_q ? hi_q - width_codes + 8'sd1 : lo_q;
    hi_effective = hi_cut_q ? lo_q + width_codes - 8'sd1 : hi_q;
    if (lo_cut_q && hi_cut_q) begin
      centre_sum = 9'sd62;
    end else begin
      centre_sum = {lo_effective[7], lo_effective} + {hi_effective[7], hi_effective};
    end
    centre_raw     = centre_sum[8:1];
    centre_clamped = 1'b0;
    if (centre_raw < 0) begin
      centre         = '0;
      centre_clamped = 1'b1;
    end else if (centre_raw > 8'sd63) begin
      centre         = CodeBits'(CodeMax);
      centre_clamped = 1'b1;
    end else begin
      centre = centre_raw[CodeBits-1:0];
    end
  end

  // Codes per UI from a delay_line ring count, in sixteenths
  logic [31:0] scaled_count;
  logic [9:0]  codes_per_ui;

  assign scaled_count = (32'(ring_count_i) * 32'(ring_units_i[11:0])) >> RingShift;
  assign codes_per_ui = (scaled_count > 32'd1023) ? 10'd1023 : scaled_count[9:0];

  // Map bit under the scanner, with a forced change one past the last code
  logic scan_bit_both;

  assign scan_bit_both = scan_q[6] ? ~scan_prev_q : (map_even_q[scan_q[5:0]] & map_odd_q[scan_q[5:0]]);

  // A run [run_start, scan - 1] ends where the map changes
  logic       run_end;
  logic [6:0] run_length;
  logic [6:0] run_last;
  logic       run_cut_low, run_cut_high;

  assign run_end      = (scan_q != 7'd0) && (scan_bit_both != scan_prev_q);
  assign run_length   = scan_q - run_start_q;
  assign run_last     = scan_q - 7'd1;
  assign run_cut_low  = (run_start_q == 7'd0);
  assign run_cut_high = (run_last == 7'd63);

  // Centre of a pass run cut by one end, from its visible edge and half an eye
  logic signed [11:0] half_eye_q4;
  logic signed [11:0] cut_centre_low_q4, cut_centre_high_q4;

  assign half_eye_q4        = ($signed({1'b0, width_q}) - 12'sd16) >>> 1;
  assign cut_centre_low_q4  = $signed({1'b0, run_last, 4'd0}) - half_eye_q4;
  assign cut_centre_high_q4 = $signed({1'b0, run_start_q, 4'd0}) + half_eye_q4;

  // Order of the even and odd edges at the trim probe's code, odd ahead
  // meaning the odd edge lies at the lower code
  assign odd_ahead  = rising_q ? (pass_odd && !pass_even) : (!pass_odd && pass_even);
  assign even_ahead = rising_q ? (pass_even && !pass_odd) : (!pass_even && pass_odd);

  // Edge under probe
  logic signed [7:0]  edge_value;
  logic signed [7:0]  edge_step;
  logic signed [7:0]  edge_boundary;
  logic               edge_cut;

  assign edge_value    = edge_hi_q ? hi_q : lo_q;
  assign edge_step     = edge_hi_q ? 8'sd1 : -8'sd1;
  assign edge_boundary = edge_hi_q ? 8'sd63 : 8'sd0;
  assign edge_cut      = edge_hi_q ? hi_cut_q : lo_cut_q;

  // ==========================================================================
  // Next state
  // ==========================================================================

  always_comb begin
    state_d          = state_q;
    timer_d          = timer_q;
    count_d          = count_q;
    progress         = 1'b0;
    point_start      = 1'b0;
    ring_start_o     = 1'b0;
    cal_start_o      = 1'b0;
    align_clear_o    = 1'b0;

    delay_d          = delay_q;
    vref_d           = vref_q;
    pw_d             = pw_q;
    pw_lo_d          = pw_lo_q;
    pw_hi_d          = pw_hi_q;
    srx_d            = srx_q;
    vmid_d           = vmid_q;
    ring_sel_d       = ring_sel_q;
    ring_pw_d        = ring_pw_q;
    ring_above_d     = ring_above_q;
    ring_delay_d     = ring_delay_q;
    cpu_d            = cpu_q;
    map_even_d       = map_even_q;
    map_odd_d        = map_odd_q;
    scan_d           = scan_q;
    scan_prev_d      = scan_prev_q;
    run_start_d      = run_start_q;
    have_pass_d      = have_pass_q;
    have_fail_d      = have_fail_q;
    pass_len_d       = pass_len_q;
    fail_len_d       = fail_len_q;
    width_d          = width_q;
    fraction_d       = fraction_q;
    remainder_d      = remainder_q;
    picked_d         = picked_q;
    lo_d             = lo_q;
    hi_d             = hi_q;
    lo_cut_d         = lo_cut_q;
    hi_cut_d         = hi_cut_q;
    vref_lo_d        = vref_lo_q;
    vref_hi_d        = vref_hi_q;
    fine_d           = fine_q;
    edge_even_d      = edge_even_q;
    edge_odd_d       = edge_odd_q;
    rising_d         = rising_q;
    have_even_d      = have_even_q;
    have_odd_d       = have_odd_q;
    best_d           = best_q;
    trim_phase_d     = trim_phase_q;
    trim_start_d     = trim_start_q;
    zone_lo_d        = zone_lo_q;
    zone_hi_d        = zone_hi_q;
    from_equal_d     = from_equal_q;
    trim_up          = 1'b0;
    trim_down        = 1'b0;
    trim_done        = 1'b0;
    zone_sum         = '0;
    edge_hi_d        = edge_hi_q;
    probe_d          = probe_q;
    probe_code_d     = probe_code_q;
    walk_d           = walk_q;
    windowed_d       = windowed_q;
    retrain_timer_d  = retrain_timer_q;
    windows_d        = windows_q;
    recount_d        = recount_q;
    train_clocks_d   = train_clocks_q;
    trained_d        = trained_q;
    timeout_d        = timeout_q;
    timeout_step_d   = timeout_step_q;
    srx_fail_d       = srx_fail_q;
    eye_lost_d       = eye_lost_q;
    clamped_d        = clamped_q;

    if (busy_o && !trained_q && !(&train_clocks_q)) begin
      train_clocks_d = train_clocks_q + 16'd1;
    end

    unique case (state_q)

      // ------------------------------------------------------------------
      // Start-up
      // ------------------------------------------------------------------

      SeqIdle: begin
        count_d = '0;
      end

      SeqDivReset: begin
        count_d = count_q + 8'd1;
        if (count_q == 8'd7) begin
          state_d = SeqPreamble;
          count_d = '0;
        end
      end

      // 64 UI of toggling settle each store, counted once the divided strobe
      // is seen to run.
      SeqPreamble: begin
        if (stream_valid_i) begin
          count_d = count_q + 8'd1;
        end
        if (count_q == 8'd4) begin
          state_d     = SeqPwCount;
          pw_lo_d     = 3'd0;
          pw_hi_d     = 3'd7;
          pw_d        = 3'd3;
          ring_sel_d  = 1'b0;
          count_d     = '0;
        end
      end

      // Binary search for the shortest window whose ring count is at or
      // below the target, because a longer window gives a slower ring. The
      // search ends on that code just after the code below it was found
      // above the target, and takes whichever of the two counts lies nearer
      // the target, because one code is 6 to 13% of the window.
      SeqPwCount: begin
        if (count_q < RingWarmup) begin
          count_d = count_q + 8'd1;
        end else if (count_q == RingWarmup) begin
          ring_start_o = 1'b1;
          count_d      = count_q + 8'd1;
        end else if (ring_done_i) begin
          progress  = 1'b1;
          count_d   = '0;
          ring_pw_d = ring_count_i;
          if (ring_count_i <= pw_target_i) begin
            pw_hi_d = pw_q;
            if (pw_lo_q == pw_q) begin
              state_d    = SeqDelayCount;
              ring_sel_d = 1'b1;
              if (pw_q != 3'd0 && ring_above_q - pw_target_i < pw_target_i - ring_count_i) begin
                pw_d      = pw_q - 3'd1;
                ring_pw_d = ring_above_q;
              end
            end else begin
              pw_d = pw_lo_q + ((pw_q - pw_lo_q) >> 1);
            end
          end else begin
            pw_lo_d      = pw_q + 3'd1;
            ring_above_d = ring_count_i;
            if (pw_q == pw_hi_q || pw_q == 3'd7) begin
              pw_d       = pw_hi_q;
              state_d    = SeqDelayCount;
              ring_sel_d = 1'b1;
            end else begin
              pw_d = (pw_q + 3'd1) + ((pw_hi_q - pw_q - 3'd1) >> 1);
            end
          end
        end
      end

      SeqDelayCount: begin
        if (count_q < RingWarmup) begin
          count_d = count_q + 8'd1;
        end else if (count_q == RingWarmup) begin
          ring_start_o = 1'b1;
          count_d      = count_q + 8'd1;
        end else if (ring_done_i) begin
          ring_delay_d = ring_count_i;
          cpu_d        = codes_per_ui;
          state_d      = SeqCalibrate;
          count_d      = '0;
        end
      end

      SeqCalibrate: begin
        if (count_q == 8'd0) begin
          cal_start_o = 1'b1;
          count_d     = 8'd1;
        end else if (count_q == 8'd2 && !cal_busy_i) begin
          state_d     = SeqSweep;
          delay_d     = '0;
          vref_d      = VrefMid;
          map_even_d  = '0;
          map_odd_d   = '0;
          count_d     = '0;
        end else if (count_q == 8'd1) begin
          count_d = 8'd2;
        end
      end

      // ------------------------------------------------------------------
      // Delay sweep at mid VREF
      // ------------------------------------------------------------------

      SeqSweep: begin
        if (count_q == 8'd0) begin
          point_start = 1'b1;
          count_d     = 8'd1;
        end else if (point_done) begin
          progress               = 1'b1;
          map_even_d[delay_q]    = pass_even;
          map_odd_d[delay_q]     = pass_odd;
          count_d                = '0;
          if (delay_q == CodeBits'(CodeMax)) begin
            state_d     = SeqTrimScan;
            scan_d      = 7'd1;
            have_even_d = 1'b0;
            have_odd_d  = 1'b0;
            best_d      = 7'd127;
          end else begin
            delay_d = delay_q + 1'b1;
          end
        end
      end

      // ------------------------------------------------------------------
      // Strobe receiver trim
      // ------------------------------------------------------------------

      // One pass over the codes finds the earliest edge of the even map, and
      // a second pass the odd edge of the same kind nearest to it. The two
      // must both exist for the trim to be stepped.
      SeqTrimScan: begin
        scan_d = scan_q + 7'd1;
        if (!have_even_q) begin
          if (map_even_q[scan_q[5:0]] != map_even_q[scan_q[5:0] - 6'd1]) begin
            have_even_d = 1'b1;
            edge_even_d = scan_q[5:0];
            rising_d    = map_even_q[scan_q[5:0]];
            scan_d      = 7'd1;
          end else if (scan_q == 7'd63) begin
            state_d = SeqWidthScan;
            scan_d  = '0;
          end
        end else begin
          if (map_odd_q[scan_q[5:0]] != map_odd_q[scan_q[5:0] - 6'd1] &&
              map_odd_q[scan_q[5:0]] == rising_q) begin
            if (scan_q[5:0] >= edge_even_q && (scan_q[5:0] - edge_even_q) < best_q) begin
              best_d     = {1'b0, scan_q[5:0] - edge_even_q};
              edge_odd_d = scan_q[5:0];
              have_odd_d = 1'b1;
            end else if (scan_q[5:0] < edge_even_q && (edge_even_q - scan_q[5:0]) < best_q) begin
              best_d     = {1'b0, edge_even_q - scan_q[5:0]};
              edge_odd_d = scan_q[5:0];
              have_odd_d = 1'b1;
            end
          end
          if (scan_q == 7'd63) begin
            scan_d  = '0;
            count_d = '0;
            if (have_odd_d) begin
              state_d      = SeqTrimProbe;
              delay_d      = 6'((7'(edge_even_q) + 7'(edge_odd_d)) >> 1);
              trim_phase_d = TrimStart;
              from_equal_d = 1'b0;
            end else begin
              state_d = SeqWidthScan;
            end
          end
        end
      end

      // At a code between the two edges, a higher strobe_rx threshold moves
      // the even edge down and the odd edge up. The trim steps through the
      // span where both slicers agree there and settles in its middle, which
      // is where the edges coincide.
      SeqTrimProbe: begin
        if (count_q == 8'd0) begin
          point_start = 1'b1;
          count_d     = 8'd1;
        end else if (point_done) begin
          progress   = 1'b1;
          count_d    = '0;
          trim_up    = 1'b0;
          trim_down  = 1'b0;
          trim_done  = 1'b0;
          unique case (trim_phase_q)
            TrimStart: begin
              trim_start_d = srx_q;
              zone_lo_d    = srx_q;
              zone_hi_d    = srx_q;
              if (odd_ahead) begin
                trim_phase_d = TrimUpToEqual;
                trim_up      = 1'b1;
              end else if (even_ahead) begin
                trim_phase_d = TrimDownToEqual;
                trim_down    = 1'b1;
              end else begin
                from_equal_d = 1'b1;
                trim_phase_d = TrimUpToEven;
                trim_up      = 1'b1;
              end
            end
            TrimUpToEqual: begin
              zone_lo_d = srx_q;
              zone_hi_d = srx_q;
              if (even_ahead) begin
                zone_hi_d = srx_q - 5'sd1;
                trim_done = 1'b1;
              end else if (!odd_ahead) begin
                trim_phase_d = TrimUpToEven;
                trim_up      = 1'b1;
              end else begin
                trim_up = 1'b1;
              end
            end
            TrimUpToEven: begin
              if (!even_ahead) begin
                zone_hi_d = srx_q;
                trim_up   = 1'b1;
              end else if (from_equal_q && trim_start_q != -5'sd16) begin
                trim_phase_d = TrimDownToOdd;
                srx_d        = trim_start_q - 5'sd1;
              end else begin
                trim_done = 1'b1;
              end
            end
            TrimDownToEqual: begin
              zone_lo_d = srx_q;
              zone_hi_d = srx_q;
              if (odd_ahead) begin
                zone_lo_d = srx_q + 5'sd1;
                trim_done = 1'b1;
              end else if (!even_ahead) begin
                trim_phase_d = TrimDownToOdd;
                trim_down    = 1'b1;
              end else begin
                trim_down = 1'b1;
              end
            end
            TrimDownToOdd: begin
              if (!odd_ahead) begin
                zone_lo_d = srx_q;
                trim_down = 1'b1;
              end else begin
                trim_done = 1'b1;
              end
            end
            default: trim_done = 1'b1;
          endcase

          if (trim_up && srx_q == 5'sd15 || trim_down && srx_q == -5'sd16) begin
            srx_fail_d = 1'b1;
            trim_done  = 1'b1;
          end else if (trim_up) begin
            srx_d = srx_q + 5'sd1;
          end else if (trim_down) begin
            srx_d = srx_q - 5'sd1;
          end

          if (trim_done) begin
            zone_sum    = {zone_lo_d[4], zone_lo_d} + {zone_hi_d[4], zone_hi_d};
            srx_d       = zone_sum[5:1];
            state_d     = SeqWidthScan;
            scan_d      = '0;
            have_pass_d = 1'b0;
            have_fail_d = 1'b0;
          end
        end
      end

      // ------------------------------------------------------------------
      // Eye choice
      // ------------------------------------------------------------------

      // Eye width from a pass run that both ends of the range leave whole,
      // or else from a whole fail run and the codes per UI.
      SeqWidthScan: begin
        scan_d = scan_q + 7'd1;
        if (scan_q == 7'd0) begin
          scan_prev_d = scan_bit_both;
          run_start_d = '0;
          have_pass_d = 1'b0;
          have_fail_d = 1'b0;
        end else if (run_end) begin
          scan_prev_d = scan_bit_both;
          run_start_d = scan_q;
          if (!run_cut_low && !run_cut_high) begin
            if (scan_prev_q && !have_pass_q && run_length >= 7'(MinEye)) begin
              have_pass_d = 1'b1;
              pass_len_d  = run_length;
            end else if (!scan_prev_q && !have_fail_q) begin
              have_fail_d = 1'b1;
              fail_len_d  = run_length;
            end
          end
        end
        if (scan_q == 7'd64) begin
          progress = 1'b1;
          scan_d   = '0;
          picked_d = 1'b0;
          if (have_pass_d) begin
            width_d = {pass_len_d, 4'd0};
            state_d = SeqPickScan;
          end else if (have_fail_d && {1'b0, cpu_q} > {fail_len_d, 4'd0}) begin
            width_d = {1'b0, cpu_q} - {fail_len_d, 4'd0};
            state_d = SeqPickScan;
          end else begin
            eye_lost_d = 1'b1;
            state_d    = SeqHalt;
          end
        end
      end

      // The first pass run, in order of delay, whose centre is a valid code
      SeqPickScan: begin
        scan_d = scan_q + 7'd1;
        if (scan_q == 7'd0) begin
          scan_prev_d = scan_bit_both;
          run_start_d = '0;
        end else if (run_end) begin
          scan_prev_d = scan_bit_both;
          run_start_d = scan_q;
          if (scan_prev_q && !picked_q && run_length >= 7'(MinEye)) begin
            if (run_cut_low && run_cut_high) begin
              picked_d = 1'b1;
              lo_d     = 8'sd0;
              hi_d     = 8'sd63;
              lo_cut_d = 1'b1;
              hi_cut_d = 1'b1;
            end else if (run_cut_low) begin
              if (cut_centre_low_q4 >= -12'sd8) begin
                picked_d = 1'b1;
                lo_cut_d = 1'b1;
                hi_cut_d = 1'b0;
                hi_d     = $signed({1'b0, run_last});
                lo_d     = 8'sd0;
              end
            end else if (run_cut_high) begin
              if (cut_centre_high_q4 <= 12'sd1015) begin
                picked_d = 1'b1;
                lo_cut_d = 1'b0;
                hi_cut_d = 1'b1;
                lo_d     = $signed({1'b0, run_start_q});
                hi_d     = 8'sd63;
              end
            end else begin
              picked_d = 1'b1;
              lo_cut_d = 1'b0;
              hi_cut_d = 1'b0;
              lo_d     = $signed({1'b0, run_start_q});
              hi_d     = $signed({1'b0, run_last});
            end
          end
        end
        if (scan_q == 7'd64) begin
          progress = 1'b1;
          scan_d   = '0;
          if (picked_d) begin
            state_d     = SeqDivide;
            fraction_d  = '0;
            remainder_d = {1'b0, width_q};
            count_d     = '0;
          end else begin
            eye_lost_d = 1'b1;
            state_d    = SeqHalt;
          end
        end
      end

      // Eye width as a fraction of a UI, so that a later ring count rescales it
      SeqDivide: begin
        count_d = count_q + 8'd1;
        if (count_q == 8'd0 && remainder_q >= {2'b0, cpu_q}) begin
          fraction_d = 8'hFF;
          count_d    = 8'd9;
        end else if (count_q < 8'd8) begin
          if ({remainder_q[10:0], 1'b0} >= {2'b0, cpu_q}) begin
            remainder_d = {remainder_q[10:0], 1'b0} - {2'b0, cpu_q};
            fraction_d  = {fraction_q[6:0], 1'b1};
          end else begin
            remainder_d = {remainder_q[10:0], 1'b0};
            fraction_d  = {fraction_q[6:0], 1'b0};
          end
        end
        if (count_q >= 8'd8) begin
          state_d = SeqVrefDown;
          delay_d = centre;
          vref_d    = VrefMid - 6'(VrefStep);
          vref_lo_d = VrefMid;
          vref_hi_d = VrefMid;
          fine_d    = 1'b0;
          count_d = '0;
        end
      end

      // ------------------------------------------------------------------
      // VREF sweep at the chosen delay
      // ------------------------------------------------------------------

      // Coarse steps of VrefStep codes outward from mid VREF, then single
      // codes back inward once a point fails, on each side in turn.
      SeqVrefDown: begin
        if (count_q == 8'd0) begin
          point_start = 1'b1;
          count_d     = 8'd1;
        end else if (point_done) begin
          progress = 1'b1;
          count_d  = '0;
          if (pass_both) begin
            vref_lo_d = vref_q;
          end
          if (fine_q) begin
            if (pass_both || vref_q + 6'd1 == vref_lo_q) begin
              state_d = SeqVrefUp;
              fine_d  = 1'b0;
              vref_d  = (vref_hi_q > 6'(CodeMax - VrefStep)) ? 6'(CodeMax) : vref_hi_q + 6'(VrefStep);
            end else begin
              vref_d = vref_q + 6'd1;
            end
          end else if (!pass_both) begin
            fine_d = 1'b1;
            vref_d = vref_q + 6'd1;
          end else if (vref_q == '0) begin
            state_d = SeqVrefUp;
            vref_d  = (vref_hi_q > 6'(CodeMax - VrefStep)) ? 6'(CodeMax) : vref_hi_q + 6'(VrefStep);
          end else begin
            vref_d = (vref_q < 6'(VrefStep)) ? '0 : vref_q - 6'(VrefStep);
          end
        end
      end

      SeqVrefUp: begin
        if (count_q == 8'd0) begin
          point_start = 1'b1;
          count_d     = 8'd1;
        end else if (point_done) begin
          progress = 1'b1;
          count_d  = '0;
          if (pass_both) begin
            vref_hi_d = vref_q;
          end
          if ((fine_q && (pass_both || vref_q - 6'd1 == vref_hi_q)) ||
              (!fine_q && pass_both && vref_q == 6'(CodeMax))) begin
            state_d    = SeqEdgeStart;
            fine_d     = 1'b0;
            vref_d     = 6'((7'(vref_lo_q) + 7'(vref_hi_d)) >> 1);
            edge_hi_d  = 1'b0;
            windowed_d = 1'b0;
          end else if (fine_q) begin
            vref_d = vref_q - 6'd1;
          end else if (!pass_both) begin
            fine_d = 1'b1;
            vref_d = vref_q - 6'd1;
          end else begin
            vref_d = (vref_q > 6'(CodeMax - VrefStep)) ? 6'(CodeMax) : vref_q + 6'(VrefStep);
          end
        end
      end

      // ------------------------------------------------------------------
      // Edge probes, for the refinement and every retraining window
      // ------------------------------------------------------------------

      SeqEdgeStart: begin
        progress    = 1'b1;
        point_start = 1'b1;
        walk_d      = 4'd1;
        state_d     = SeqEdgeWait;
        if (edge_cut || edge_value == edge_boundary) begin
          probe_d      = ProbeBoundary;
          probe_code_d = edge_boundary;
          if (edge_hi_q) hi_cut_d = 1'b1;
          else           lo_cut_d = 1'b1;
        end else begin
          probe_d      = ProbeInside;
          probe_code_d = edge_value;
        end
        delay_d = probe_code_d[CodeBits-1:0];
      end

      SeqEdgeWait: begin
        if (point_done) begin
          progress = 1'b1;
          unique case (probe_q)
            ProbeBoundary: begin
              if (!pass_both) begin
                probe_d      = ProbeWalkIn;
                probe_code_d = edge_boundary - edge_step;
              end
            end
            // An edge at the far end of the range has nowhere to walk in
            ProbeInside: begin
              if (pass_both) begin
                probe_d      = ProbeOutside;
                probe_code_d = edge_value + edge_step;
              end else if (edge_value == (edge_hi_q ? 8'sd0 : 8'sd63)) begin
                eye_lost_d = 1'b1;
              end else begin
                probe_d      = ProbeWalkIn;
                probe_code_d = edge_value - edge_step;
              end
            end
            ProbeOutside, ProbeWalkOut: begin
              if (pass_both) begin
                if (probe_code_q == edge_boundary) begin
                  if (edge_hi_q) hi_cut_d = 1'b1;
                  else           lo_cut_d = 1'b1;
                end else if (walk_q == 4'(WalkLimit + 1)) begin
                  if (edge_hi_q) hi_d = probe_code_q;
                  else           lo_d = probe_code_q;
                end else begin
                  probe_d      = ProbeWalkOut;
                  probe_code_d = probe_code_q + edge_step;
                end
              end else begin
                if (edge_hi_q) hi_d = probe_code_q - edge_step;
                else           lo_d = probe_code_q - edge_step;
              end
            end
            ProbeWalkIn: begin
              if (pass_both) begin
                if (edge_hi_q) begin
                  hi_d     = probe_code_q;
                  hi_cut_d = 1'b0;
                end else begin
                  lo_d     = probe_code_q;
                  lo_cut_d = 1'b0;
                end
              end else if (walk_q == 4'(WalkLimit + 1) || probe_code_q == (edge_hi_q ? 8'sd0 : 8'sd63)) begin
                eye_lost_d = 1'b1;
              end else begin
                probe_code_d = probe_code_q - edge_step;
              end
            end
            default: ;
          endcase

          if (probe_code_d != probe_code_q || probe_d != probe_q) begin
            walk_d      = walk_q + 4'd1;
            point_start = 1'b1;
            delay_d     = probe_code_d[CodeBits-1:0];
          end else if (!edge_hi_q) begin
            edge_hi_d = 1'b1;
            state_d   = SeqEdgeStart;
          end else begin
            state_d = SeqCentre;
          end
        end
      end

      // Re-centre, after any fresh ring count has rescaled the eye width
      SeqCentre: begin
        if (recount_q) begin
          if (ring_done_i) begin
            recount_d    = 1'b0;
            ring_delay_d = ring_count_i;
            cpu_d        = codes_per_ui;
          end
        end else begin
          progress  = 1'b1;
          delay_d   = centre;
          clamped_d = centre_clamped;
          count_d   = '0;
          if (windowed_q) begin
            state_d = SeqResume;
          end else begin
            state_d       = SeqAlign;
            align_clear_o = 1'b1;
          end
        end
      end

      SeqAlign: begin
        if (aligned_i && delay_ready_i) begin
          progress        = 1'b1;
          state_d         = SeqResume;
          count_d         = '0;
        end
      end

      // ------------------------------------------------------------------
      // Operation and retraining
      // ------------------------------------------------------------------

      SeqResume: begin
        count_d = count_q + 8'd1;
        if (count_q == 8'(ResumeClocks - 1)) begin
          state_d         = SeqTrained;
          trained_d       = 1'b1;
          retrain_timer_d = '0;
        end
      end

      SeqTrained: begin
        retrain_timer_d = retrain_timer_q + 13'd1;
        if (retrain_en_i && retrain_timer_q == 13'(RetrainClocks - 1)) begin
          state_d    = SeqEdgeStart;
          edge_hi_d  = 1'b0;
          windowed_d = 1'b1;
          windows_d  = windows_q + 16'd1;
          if (windows_q[2:0] == 3'(RecountEvery - 1)) begin
            recount_d    = 1'b1;
            ring_sel_d   = 1'b1;
            ring_start_o = 1'b1;
          end
        end
      end

      default: ;
    endcase

    // ----------------------------------------------------------------------
    // Start, time-out
    // ----------------------------------------------------------------------

    if (state_d != state_q || progress) begin
      timer_d = '0;
    end else if (state_q != SeqIdle && state_q != SeqTrained && state_q != SeqHalt) begin
      timer_d = timer_q + 10'd1;
    end

    if (timer_q == 10'(StepLimit - 1)) begin
      timeout_d      = 1'b1;
      timeout_step_d = state_q;
      state_d        = SeqHalt;
      trained_d      = 1'b0;
    end

    // Training alone keeps the calibration, PW code and ring count
    if (train_i && state_q != SeqIdle) begin
      state_d        = SeqSweep;
      count_d        = '0;
      timer_d        = '0;
      train_clocks_d = '0;
      trained_d      = 1'b0;
      timeout_d      = 1'b0;
      timeout_step_d = '0;
      srx_fail_d     = 1'b0;
      eye_lost_d     = 1'b0;
      clamped_d      = 1'b0;
      recount_d      = 1'b0;
      delay_d        = '0;
      vref_d         = VrefMid;
      map_even_d     = '0;
      map_odd_d      = '0;
    end

    if (start_i) begin
      state_d        = SeqDivReset;
      count_d        = '0;
      timer_d        = '0;
      train_clocks_d = '0;
      trained_d      = 1'b0;
      timeout_d      = 1'b0;
      timeout_step_d = '0;
      srx_fail_d     = 1'b0;
      eye_lost_d     = 1'b0;
      clamped_d      = 1'b0;
      recount_d      = 1'b0;
      windows_d      = '0;
      srx_d          = '0;
      vmid_d         = VmidMid;
      pw_d           = PwDefault;
      delay_d        = '0;
      vref_d         = VrefMid;
    end
  end

  // ==========================================================================
  // Flops
  // ==========================================================================

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= SeqIdle;
      timer_q          <= '0;
      count_q          <= '0;
      delay_q          <= '0;
      vref_q           <= VrefMid;
      pw_q             <= PwDefault;
      pw_lo_q          <= '0;
      pw_hi_q          <= '0;
      srx_q            <= '0;
      vmid_q           <= VmidMid;
      ring_sel_q       <= 1'b0;
      ring_pw_q        <= '0;
      ring_above_q     <= '0;
      ring_delay_q     <= '0;
      cpu_q            <= '0;
      map_even_q       <= '0;
      map_odd_q        <= '0;
      scan_q           <= '0;
      scan_prev_q      <= 1'b0;
      run_start_q      <= '0;
      have_pass_q      <= 1'b0;
      have_fail_q      <= 1'b0;
      pass_len_q       <= '0;
      fail_len_q       <= '0;
      width_q          <= '0;
      fraction_q       <= '0;
      remainder_q      <= '0;
      picked_q         <= 1'b0;
      lo_q             <= '0;
      hi_q             <= '0;
      lo_cut_q         <= 1'b0;
      hi_cut_q         <= 1'b0;
      vref_lo_q        <= VrefMid;
      vref_hi_q        <= VrefMid;
      fine_q           <= 1'b0;
      edge_even_q      <= '0;
      edge_odd_q       <= '0;
      rising_q         <= 1'b0;
      have_even_q      <= 1'b0;
      have_odd_q       <= 1'b0;
      best_q           <= '0;
      trim_phase_q     <= TrimStart;
      trim_start_q     <= '0;
      zone_lo_q        <= '0;
      zone_hi_q        <= '0;
      from_equal_q     <= 1'b0;
      edge_hi_q        <= 1'b0;
      probe_q          <= ProbeInside;
      probe_code_q     <= '0;
      walk_q           <= '0;
      windowed_q       <= 1'b0;
      retrain_timer_q  <= '0;
      windows_q        <= '0;
      recount_q        <= 1'b0;
      train_clocks_q   <= '0;
      trained_q        <= 1'b0;
      timeout_q        <= 1'b0;
      timeout_step_q   <= '0;
      srx_fail_q       <= 1'b0;
      eye_lost_q       <= 1'b0;
      clamped_q        <= 1'b0;
    end else begin
      state_q          <= state_d;
      timer_q          <= timer_d;
      count_q          <= count_d;
      delay_q          <= delay_d;
      vref_q           <= vref_d;
      pw_q             <= pw_d;
      pw_lo_q          <= pw_lo_d;
      pw_hi_q          <= pw_hi_d;
      srx_q            <= srx_d;
      vmid_q           <= vmid_d;
      ring_sel_q       <= ring_sel_d;
      ring_pw_q        <= ring_pw_d;
      ring_above_q     <= ring_above_d;
      ring_delay_q     <= ring_delay_d;
      cpu_q            <= cpu_d;
      map_even_q       <= map_even_d;
      map_odd_q        <= map_odd_d;
      scan_q           <= scan_d;
      scan_prev_q      <= scan_prev_d;
      run_start_q      <= run_start_d;
      have_pass_q      <= have_pass_d;
      have_fail_q      <= have_fail_d;
      pass_len_q       <= pass_len_d;
      fail_len_q       <= fail_len_d;
      width_q          <= width_d;
      fraction_q       <= fraction_d;
      remainder_q      <= remainder_d;
      picked_q         <= picked_d;
      lo_q             <= lo_d;
      hi_q             <= hi_d;
      lo_cut_q         <= lo_cut_d;
      hi_cut_q         <= hi_cut_d;
      vref_lo_q        <= vref_lo_d;
      vref_hi_q        <= vref_hi_d;
      fine_q           <= fine_d;
      edge_even_q      <= edge_even_d;
      edge_odd_q       <= edge_odd_d;
      rising_q         <= rising_d;
      have_even_q      <= have_even_d;
      have_odd_q       <= have_odd_d;
      best_q           <= best_d;
      trim_phase_q     <= trim_phase_d;
      trim_start_q     <= trim_start_d;
      zone_lo_q        <= zone_lo_d;
      zone_hi_q        <= zone_hi_d;
      from_equal_q     <= from_equal_d;
      edge_hi_q        <= edge_hi_d;
      probe_q          <= probe_d;
      probe_code_q     <= probe_code_d;
      walk_q           <= walk_d;
      windowed_q       <= windowed_d;
      retrain_timer_q  <= retrain_timer_d;
      windows_q        <= windows_d;
      recount_q        <= recount_d;
      train_clocks_q   <= train_clocks_d;
      trained_q        <= trained_d;
      timeout_q        <= timeout_d;
      timeout_step_q   <= timeout_step_d;
      srx_fail_q       <= srx_fail_d;
      eye_lost_q       <= eye_lost_d;
      clamped_q        <= clamped_d;
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================

  logic running;

  assign running = (state_q != SeqIdle);

  always_comb begin
    unique case (state_q)
      SeqIdle:                                  tx_mode_o = TxIdle;
      SeqDivReset, SeqPreamble, SeqPwCount,
      SeqDelayCount, SeqCalibrate, SeqHalt:     tx_mode_o = TxToggle;
      SeqAlign:                                 tx_mode_o = TxAlign;
      SeqTrained, SeqResume: begin
        if (bist_i) tx_mode_o = TxPrbs;
        else        tx_mode_o = TxData;
      end
      default:                                  tx_mode_o = TxPrbs;
    endcase
  end

  assign strobe_en_o        = running;
  assign div_rst_no         = running && (state_q != SeqDivReset);
  assign oe_o               = running;
  assign rec_o              = running;
  assign delay_code_o       = delay_q;
  assign vref_code_o        = vref_q;
  assign pw_code_o          = pw_q;
  assign srx_trim_o         = srx_q;
  assign vmid_code_o        = vmid_q;
  assign ring_en_o          = (state_q == SeqPwCount) || (state_q == SeqDelayCount) || recount_q;
  assign ring_sel_o         = ring_sel_q;
  assign align_search_o     = (state_q == SeqAlign);
  assign trained_o          = trained_q;
  assign rx_valid_o         = trained_q && (state_q == SeqTrained);

  assign busy_o             = running && (state_q != SeqTrained) && (state_q != SeqHalt);
  assign timeout_o          = timeout_q;
  assign timeout_step_o     = timeout_step_q;
  assign srx_fail_o         = srx_fail_q;
  assign eye_lost_o         = eye_lost_q;
  assign clamped_o          = clamped_q;
  assign ring_pw_count_o    = ring_pw_q;
  assign ring_delay_count_o = ring_delay_q;
  assign codes_per_ui_o     = cpu_q;
  assign eye_fraction_o     = fraction_q;
  assign eye_lo_o           = lo_q;
  assign eye_hi_o           = hi_q;
  assign eye_lo_cut_o       = lo_cut_q;
  assign eye_hi_cut_o       = hi_cut_q;
  assign vref_lo_o          = vref_lo_q;
  assign vref_hi_o          = vref_hi_q;
  assign train_clocks_o     = train_clocks_q;
  assign retrain_count_o    = windows_q;
  assign map_even_o         = map_even_q;
  assign map_odd_o          = map_odd_q;

`ifndef SYNTHESIS
  // A point is started only when none is running
  assert property (@(posedge clk_i) disable iff (!rst_ni)
                   !point_start || point_q == PointIdle || point_done);
  // Codes never leave the thermometer range while probing
  assert property (@(posedge clk_i) disable iff (!rst_ni)
                   !point_start || state_q != SeqEdgeWait ||
                   (probe_code_d >= 0 && probe_code_d <= 63));
`endif

endmodule
