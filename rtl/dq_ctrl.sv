// ============================================================================
// dq_ctrl.sv               logic top of the DQ byte slice
// ============================================================================

// RingUnits is the number of delay_line unit delays in one period of
// ring_out, and PwTargetDefault the pw_ring count over RingWindow word clocks
// at PW code 2, whose window at the gates is 364/380 ps. Both come from the
// replica rings at typical.
module dq_ctrl
  import dq_pkg::*;
#(
  parameter int unsigned   RingWindow      = 256,
  parameter int unsigned   RingUnits       = 1089,
  parameter int unsigned   RingShift       = 8,
  parameter logic [15:0]   PwTargetDefault = 16'd266,
  parameter int unsigned   RetrainClocks   = 4096,
  parameter bit            AutoStart       = 1'b1
) (
  input  logic                           clk_word,
  input  logic                           clk_ser,
  input  logic                           clk_div,
  input  logic                           rst_n,

  input  logic [NumPins-1:0][WordBits-1:0] tx_word,
  output logic [NumPins-1:0][WordBits-1:0] rx_word,
  output logic                           rx_valid,

  input  logic                           reg_wr,
  input  logic                           reg_rd,
  input  logic [5:0]                     reg_addr,
  input  logic [15:0]                    reg_wdata,
  output logic [15:0]                    reg_rdata,

  output logic [NumPins-1:0][3:0]        ser_d,
  output logic [3:0]                     strobe_d,
  input  logic [NumPins-1:0][3:0]        des_even,
  input  logic [NumPins-1:0][3:0]        des_odd,

  output logic                           oe,
  output logic                           rec,
  output logic [2:0]                     pw_code,
  output logic [CodeMax-1:0]             delay_therm,
  output logic [CodeBits-1:0]            vref_code,
  output logic [3:0]                     vmid_code,
  output logic [NumSlicers-1:0]          slicer_cal,
  output logic [NumSlicers-1:0][5:0]     slicer_trim,
  input  logic [NumSlicers-1:0]          slicer_q,
  output logic [4:0]                     srx_trim,
  output logic                           ring_en,
  output logic                           ring_sel,
  input  logic                           ring_out,
  output logic                           div_rst_n,
  output logic                           trained,
  output logic [NumSlicers-1:0]          cal_failed
);

  // ==========================================================================
  // Resets
  // ==========================================================================

  logic rst_word_n, rst_ser_n, rst_div_n;

  reset_sync u_reset_word (.clk_i(clk_word), .rst_ni(rst_n), .rst_no(rst_word_n));
  reset_sync u_reset_ser  (.clk_i(clk_ser),  .rst_ni(rst_n), .rst_no(rst_ser_n));
  reset_sync u_reset_div  (.clk_i(clk_div),  .rst_ni(rst_n), .rst_no(rst_div_n));

  // ==========================================================================
  // Registers
  // ==========================================================================

  logic                          reg_start, reg_train, retrain_en, rec_en, oe_en, bist;
  prbs_sel_e                     prbs_sel;
  logic [15:0]                   pw_target, ring_units;
  logic                          delay_ovr, vref_ovr, pw_ovr, srx_ovr;
  logic [CodeBits-1:0]           delay_ovr_code, vref_ovr_code;
  logic [2:0]                    pw_ovr_code;
  logic [4:0]                    srx_ovr_code;
  logic                          vmid_ovr;
  logic [3:0]                    vmid_ovr_code;
  logic [NumSlicers-1:0]         trim_ovr;
  logic [NumSlicers-1:0][5:0]    trim_ovr_code;
  logic [15:0]                   status;

  // Sequencer results
  tx_mode_e                      tx_mode;
  logic                          seq_strobe_en, seq_div_rst_n, seq_oe, seq_rec;
  logic [CodeBits-1:0]           seq_delay, seq_vref;
  logic [2:0]                    seq_pw;
  logic [4:0]                    seq_srx;
  logic [3:0]                    seq_vmid;
  logic                          ring_start, ring_done, seq_ring_en, seq_ring_sel;
  logic [15:0]                   ring_count;
  logic                          cal_start, cal_busy;
  logic                          align_clear, align_search;
  logic                          seq_trained, seq_rx_valid;
  logic                          seq_busy, seq_timeout, srx_fail, eye_lost, clamped;
  logic [4:0]                    timeout_step;
  logic [15:0]                   ring_pw_count, ring_delay_count;
  logic [9:0]                    codes_per_ui;
  logic [7:0]                    eye_fraction;
  logic signed [7:0]             eye_lo, eye_hi;
  logic                          eye_lo_cut, eye_hi_cut;
  logic [CodeBits-1:0]           vref_lo, vref_hi;
  logic [15:0]                   train_clocks, retrain_count;
  logic [63:0]                   map_even, map_odd;

  // Codes
  logic [CodeBits-1:0]           delay_code_q, delay_target, vref_target;
  logic [CodeBits-1:0]           position, position_sync, position_last_q;
  logic                          delay_ready, vref_ready;

  // Error events
  logic                          err_even_any, err_odd_any, err_word_any;
  logic [NumSlicers-1:0][5:0]    cal_trim;
  logic [NumSlicers-1:0]         cal_lines;

  dq_regs #(
    .PwTargetDefault  (PwTargetDefault),
    .RingUnitsDefault (16'(RingUnits))
  ) u_regs (
    .clk_i              (clk_word),
    .rst_ni             (rst_word_n),
    .wr_i               (reg_wr),
    .rd_i               (reg_rd),
    .addr_i             (reg_addr),
    .wdata_i            (reg_wdata),
    .rdata_o            (reg_rdata),
    .start_o            (reg_start),
    .train_o            (reg_train),
    .retrain_en_o       (retrain_en),
    .rec_en_o           (rec_en),
    .oe_en_o            (oe_en),
    .bist_o             (bist),
    .prbs_sel_o         (prbs_sel),
    .pw_target_o        (pw_target),
    .ring_units_o       (ring_units),
    .delay_ovr_o        (delay_ovr),
    .delay_ovr_code_o   (delay_ovr_code),
    .vref_ovr_o         (vref_ovr),
    .vref_ovr_code_o    (vref_ovr_code),
    .pw_ovr_o           (pw_ovr),
    .pw_ovr_code_o      (pw_ovr_code),
    .srx_ovr_o          (srx_ovr),
    .srx_ovr_code_o     (srx_ovr_code),
    .vmid_ovr_o         (vmid_ovr),
    .vmid_ovr_code_o    (vmid_ovr_code),
    .trim_ovr_o         (trim_ovr),
    .trim_ovr_code_o    (trim_ovr_code),
    .count_en_i         (seq_rx_valid && bist),
    .err_even_i         (err_even_any),
    .err_odd_i          (err_odd_any),
    .err_word_i         (err_word_any),
    .status_i           (status),
    .cal_failed_i       (cal_failed),
    .delay_code_i       (delay_code_q),
    .vref_code_i        (vref_code),
    .pw_code_i          (pw_code),
    .srx_trim_i         (srx_trim),
    .vmid_code_i        (vmid_code),
    .trim_i             (slicer_trim),
    .ring_pw_count_i    (ring_pw_count),
    .ring_delay_count_i (ring_delay_count),
    .codes_per_ui_i     (codes_per_ui),
    .eye_lo_i           (eye_lo),
    .eye_hi_i           (eye_hi),
    .eye_fraction_i     (eye_fraction),
    .vref_lo_i          (vref_lo),
    .vref_hi_i          (vref_hi),
    .train_clocks_i     (train_clocks),
    .retrain_count_i    (retrain_count),
    .map_even_i         (map_even),
    .map_odd_i          (map_odd)
  );

  assign status = {1'b0, |cal_failed, eye_hi_cut, eye_lo_cut, seq_rx_valid, clamped, eye_lost,
                   srx_fail, timeout_step, seq_timeout, seq_busy, seq_trained};

  // The first bring-up follows reset without a register write
  logic start, auto_start_q;

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      auto_start_q <= 1'b0;
    end else begin
      auto_start_q <= 1'b1;
    end
  end

  assign start = reg_start || (AutoStart && !auto_start_q);

  // ==========================================================================
  // Codes
  // ==========================================================================

  assign delay_target = delay_ovr ? delay_ovr_code : seq_delay;
  assign vref_target  = vref_ovr  ? vref_ovr_code  : seq_vref;

  // VREF steps one code a clock towards its target
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      delay_code_q    <= '0;
      vref_code       <= 6'd32;
      vmid_code       <= 4'd8;
      position_last_q <= '0;
    end else begin
      delay_code_q    <= delay_target;
      position_last_q <= position_sync;
      vmid_code       <= vmid_ovr ? vmid_ovr_code : seq_vmid;
      if (vref_target > vref_code) begin
        vref_code <= vref_code + 6'd1;
      end else if (vref_target < vref_code) begin
        vref_code <= vref_code - 6'd1;
      end
    end
  end

  delay_therm u_delay_therm (
    .clk_div_i  (clk_div),
    .rst_div_ni (rst_div_n),
    .code_i     (delay_code_q),
    .therm_o    (delay_therm),
    .position_o (position)
  );

  sync_2ff #(.Width(CodeBits)) u_position_sync (
    .clk_i  (clk_word),
    .rst_ni (rst_word_n),
    .d_i    (position),
    .q_o    (position_sync)
  );

  assign delay_ready = (position_sync == delay_target) && (position_last_q == position_sync) &&
                       (delay_code_q == delay_target);
  assign vref_ready  = (vref_code == vref_target);

  // ==========================================================================
  // Outputs to the analog cells
  // ==========================================================================

  // Every line that reaches a cell is a flop output, because a decode of the
  // sequencer's state can glitch when several of its bits change at once.
  logic                       oe_d, rec_d;
  logic [2:0]                 pw_d;
  logic [4:0]                 srx_d;
  logic [NumSlicers-1:0][5:0] trim_d;

  assign oe_d  = seq_oe && oe_en;
  assign rec_d = seq_rec && rec_en;
  assign pw_d  = rec_d ? (pw_ovr ? pw_ovr_code : seq_pw) : 3'd0;
  assign srx_d = srx_ovr ? srx_ovr_code : seq_srx;

  always_comb begin
    for (int k = 0; k < NumSlicers; k++) begin
      trim_d[k] = trim_ovr[k] ? trim_ovr_code[k] : cal_trim[k];
    end
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      oe          <= 1'b0;
      rec         <= 1'b0;
      pw_code     <= '0;
      srx_trim    <= '0;
      slicer_trim <= '0;
      slicer_cal  <= '0;
      div_rst_n   <= 1'b0;
      ring_en     <= 1'b0;
      ring_sel    <= 1'b0;
    end else begin
      oe          <= oe_d;
      rec         <= rec_d;
      pw_code     <= pw_d;
      srx_trim    <= srx_d;
      slicer_trim <= trim_d;
      slicer_cal  <= cal_lines;
      div_rst_n   <= seq_div_rst_n;
      ring_en     <= seq_ring_en;
      ring_sel    <= seq_ring_sel;
    end
  end

  assign trained   = seq_trained;

  // ==========================================================================
  // Transmit
  // ==========================================================================

  logic [NumPins-1:0][WordBits-1:0] prbs_words, tx_words;

  prbs_gen u_prbs_gen (
    .clk_i   (clk_word),
    .rst_ni  (rst_word_n),
    .en_i    (1'b1),
    .sel_i   (prbs_sel),
    .words_o (prbs_words)
  );

  always_comb begin
    for (int p = 0; p < NumPins; p++) begin
      unique case (tx_mode)
        TxToggle: tx_words[p] = ToggleWord;
        TxPrbs:   tx_words[p] = prbs_words[p];
        TxAlign:  tx_words[p] = AlignWord;
        TxData:   tx_words[p] = tx_word[p];
        default:  tx_words[p] = '0;
      endcase
    end
  end

  tx_gearbox u_tx_gearbox (
    .clk_word_i  (clk_word),
    .rst_word_ni (rst_word_n),
    .clk_ser_i   (clk_ser),
    .rst_ser_ni  (rst_ser_n),
    .word_i      (tx_words),
    .strobe_en_i (seq_strobe_en),
    .ser_d_o     (ser_d),
    .strobe_d_o  (strobe_d)
  );

  // ==========================================================================
  // Receive
  // ==========================================================================

  logic                             stream_valid;
  logic [NumPins-1:0][7:0]          stream_even, stream_odd;
  logic [NumPins-1:0]               locked, pin_failed;
  logic [NumSlicers-1:0]            slicer_err;
  logic [NumPins-1:0]               word_err;

  rx_gearbox u_rx_gearbox (
    .clk_div_i   (clk_div),
    .rst_div_ni  (rst_div_n),
    .des_even_i  (des_even),
    .des_odd_i   (des_odd),
    .clk_word_i  (clk_word),
    .rst_word_ni (rst_word_n),
    .restart_i   (!seq_div_rst_n),
    .valid_o     (stream_valid),
    .even_o      (stream_even),
    .odd_o       (stream_odd)
  );

  // Per-slicer checkers need no alignment, because each slicer sees the
  // pattern decimated by two, which is the same m-sequence shifted.
  for (genvar k = 0; k < NumSlicers; k++) begin : g_slicer_check
    logic [7:0] errors;

    prbs_check #(.Width(8)) u_check (
      .clk_i    (clk_word),
      .rst_ni   (rst_word_n),
      .valid_i  (stream_valid),
      .sel_i    (prbs_sel),
      .data_i   (k[0] ? stream_odd[k/2] : stream_even[k/2]),
      .errors_o (errors)
    );

    assign slicer_err[k] = |errors && !cal_failed[k];
  end

  always_comb begin
    err_even_any = 1'b0;
    err_odd_any  = 1'b0;
    for (int p = 0; p < NumPins; p++) begin
      err_even_any |= slicer_err[2*p];
      err_odd_any  |= slicer_err[2*p + 1];
      pin_failed[p] = cal_failed[2*p] || cal_failed[2*p + 1];
    end
  end

  for (genvar p = 0; p < NumPins; p++) begin : g_align
    rx_align u_rx_align (
      .clk_i    (clk_word),
      .rst_ni   (rst_word_n),
      .valid_i  (stream_valid),
      .even_i   (stream_even[p]),
      .odd_i    (stream_odd[p]),
      .clear_i  (align_clear),
      .search_i (align_search),
      .locked_o (locked[p]),
      .word_o   (rx_word[p])
    );
  end

  for (genvar p = 0; p < NumPins; p++) begin : g_word_check
    logic [WordBits-1:0] errors;

    prbs_check #(.Width(WordBits)) u_check (
      .clk_i    (clk_word),
      .rst_ni   (rst_word_n),
      .valid_i  (stream_valid),
      .sel_i    (prbs_sel),
      .data_i   (rx_word[p]),
      .errors_o (errors)
    );

    assign word_err[p] = |errors && !pin_failed[p];
  end

  assign err_word_any = |word_err;
  assign rx_valid     = seq_rx_valid;

  // ==========================================================================
  // Calibration and ring count
  // ==========================================================================

  logic [NumSlicers-1:0] slicer_q_sync;

  sync_2ff #(.Width(NumSlicers)) u_slicer_sync (
    .clk_i  (clk_word),
    .rst_ni (rst_word_n),
    .d_i    (slicer_q),
    .q_o    (slicer_q_sync)
  );

  slicer_cal u_slicer_cal (
    .clk_i    (clk_word),
    .rst_ni   (rst_word_n),
    .start_i  (cal_start),
    .q_i      (slicer_q_sync),
    .busy_o   (cal_busy),
    .cal_o    (cal_lines),
    .trim_o   (cal_trim),
    .failed_o (cal_failed)
  );

  ring_counter #(
    .Window (RingWindow)
  ) u_ring_counter (
    .clk_i   (clk_word),
    .rst_ni  (rst_word_n),
    .ring_i  (ring_out),
    .start_i (ring_start),
    .done_o  (ring_done),
    .count_o (ring_count)
  );

  // ==========================================================================
  // Sequencer
  // ==========================================================================

  train_seq #(
    .RingShift     (RingShift),
    .RetrainClocks (RetrainClocks)
  ) u_train_seq (
    .clk_i              (clk_word),
    .rst_ni             (rst_word_n),
    .start_i            (start),
    .train_i            (reg_train),
    .retrain_en_i       (retrain_en),
    .bist_i             (bist),
    .pw_target_i        (pw_target),
    .ring_units_i       (ring_units),
    .err_even_i         (err_even_any),
    .err_odd_i          (err_odd_any),
    .stream_valid_i     (stream_valid),
    .delay_ready_i      (delay_ready),
    .vref_ready_i       (vref_ready),
    .ring_done_i        (ring_done),
    .ring_count_i       (ring_count),
    .cal_busy_i         (cal_busy),
    .aligned_i          (&(locked | pin_failed)),
    .tx_mode_o          (tx_mode),
    .strobe_en_o        (seq_strobe_en),
    .div_rst_no         (seq_div_rst_n),
    .oe_o               (seq_oe),
    .rec_o              (seq_rec),
    .delay_code_o       (seq_delay),
    .vref_code_o        (seq_vref),
    .pw_code_o          (seq_pw),
    .srx_trim_o         (seq_srx),
    .vmid_code_o        (seq_vmid),
    .ring_en_o          (seq_ring_en),
    .ring_sel_o         (seq_ring_sel),
    .ring_start_o       (ring_start),
    .cal_start_o        (cal_start),
    .align_clear_o      (align_clear),
    .align_search_o     (align_search),
    .trained_o          (seq_trained),
    .rx_valid_o         (seq_rx_valid),
    .busy_o             (seq_busy),
    .timeout_o          (seq_timeout),
    .timeout_step_o     (timeout_step),
    .srx_fail_o         (srx_fail),
    .eye_lost_o         (eye_lost),
    .clamped_o          (clamped),
    .ring_pw_count_o    (ring_pw_count),
    .ring_delay_count_o (ring_delay_count),
    .codes_per_ui_o     (codes_per_ui),
    .eye_fraction_o     (eye_fraction),
    .eye_lo_o           (eye_lo),
    .eye_hi_o           (eye_hi),
    .eye_lo_cut_o       (eye_lo_cut),
    .eye_hi_cut_o       (eye_hi_cut),
    .vref_lo_o          (vref_lo),
    .vref_hi_o          (vref_hi),
    .train_clocks_o     (train_clocks),
    .retrain_count_o    (retrain_count),
    .map_even_o         (map_even),
    .map_odd_o          (map_odd)
  );

`ifndef SYNTHESIS
  // With REC low the shortest window is selected
  assert property (@(posedge clk_word) disable iff (!rst_word_n) rec || pw_code == 3'd0);
  // VREF moves one code per clock at most
  assert property (@(posedge clk_word) disable iff (!rst_word_n)
                   (vref_code == $past(vref_code)) || (vref_code == $past(vref_code) + 6'd1) ||
                   (vref_code == $past(vref_code) - 6'd1));
`endif

endmodule
