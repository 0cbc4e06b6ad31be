// ============================================================================
// dq_regs.sv               register block of the slice logic
// ============================================================================

module dq_regs
  import dq_pkg::*;
#(
  parameter logic [15:0] PwTargetDefault  = 16'd266,
  parameter logic [15:0] RingUnitsDefault = 16'd1089
) (
  input  logic                           clk_i,
  input  logic                           rst_ni,

  // Bus
  input  logic                           wr_i,
  input  logic                           rd_i,
  input  logic [5:0]                     addr_i,
  input  logic [15:0]                    wdata_i,
  output logic [15:0]                    rdata_o,

  // Control
  output logic                           start_o,
  output logic                           train_o,
  output logic                           retrain_en_o,
  output logic                           rec_en_o,
  output logic                           oe_en_o,
  output logic                           bist_o,
  output prbs_sel_e                      prbs_sel_o,
  output logic [15:0]                    pw_target_o,
  output logic [15:0]                    ring_units_o,

  // Overrides
  output logic                           delay_ovr_o,
  output logic [CodeBits-1:0]            delay_ovr_code_o,
  output logic                           vref_ovr_o,
  output logic [CodeBits-1:0]            vref_ovr_code_o,
  output logic                           pw_ovr_o,
  output logic [2:0]                     pw_ovr_code_o,
  output logic                           srx_ovr_o,
  output logic [4:0]                     srx_ovr_code_o,
  output logic                           vmid_ovr_o,
  output logic [3:0]                     vmid_ovr_code_o,
  output logic [NumSlicers-1:0]          trim_ovr_o,
  output logic [NumSlicers-1:0][5:0]     trim_ovr_code_o,

  // Error events
  input  logic                           count_en_i,
  input  logic                           err_even_i,
  input  logic                           err_odd_i,
  input  logic                           err_word_i,

  // Read back
  input  logic [15:0]                    status_i,
  input  logic [NumSlicers-1:0]          cal_failed_i,
  input  logic [CodeBits-1:0]            delay_code_i,
  input  logic [CodeBits-1:0]            vref_code_i,
  input  logic [2:0]                     pw_code_i,
  input  logic [4:0]                     srx_trim_i,
  input  logic [3:0]                     vmid_code_i,
  input  logic [NumSlicers-1:0][5:0]     trim_i,
  input  logic [15:0]                    ring_pw_count_i,
  input  logic [15:0]                    ring_delay_count_i,
  input  logic [9:0]                     codes_per_ui_i,
  input  logic signed [7:0]              eye_lo_i,
  input  logic signed [7:0]              eye_hi_i,
  input  logic [7:0]                     eye_fraction_i,
  input  logic [CodeBits-1:0]            vref_lo_i,
  input  logic [CodeBits-1:0]            vref_hi_i,
  input  logic [15:0]                    train_clocks_i,
  input  logic [15:0]                    retrain_count_i,
  input  logic [63:0]                    map_even_i,
  input  logic [63:0]                    map_odd_i
);

  // --------------------------------------------------------------------------
  // Writable fields
  // --------------------------------------------------------------------------

  logic [15:0] err_even_q, err_odd_q, err_word_q;
  logic        write_ctrl, write_err_even, write_err_odd, write_err_word;

  assign write_ctrl     = wr_i && (addr_i == AddrCtrl);
  assign write_err_even = wr_i && (addr_i == AddrErrEven);
  assign write_err_odd  = wr_i && (addr_i == AddrErrOdd);
  assign write_err_word = wr_i && (addr_i == AddrErrWord);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_o          <= 1'b0;
      train_o          <= 1'b0;
      retrain_en_o     <= 1'b1;
      rec_en_o         <= 1'b1;
      oe_en_o          <= 1'b1;
      bist_o           <= 1'b0;
      prbs_sel_o       <= Prbs7;
      pw_target_o      <= PwTargetDefault;
      ring_units_o     <= RingUnitsDefault;
      delay_ovr_o      <= 1'b0;
      delay_ovr_code_o <= '0;
      vref_ovr_o       <= 1'b0;
      vref_ovr_code_o  <= '0;
      pw_ovr_o         <= 1'b0;
      pw_ovr_code_o    <= '0;
      srx_ovr_o        <= 1'b0;
      srx_ovr_code_o   <= '0;
      vmid_ovr_o       <= 1'b0;
      vmid_ovr_code_o  <= 4'd8;
      trim_ovr_o       <= '0;
      trim_ovr_code_o  <= '0;
    end else begin
      start_o <= write_ctrl && wdata_i[0];
      train_o <= write_ctrl && wdata_i[5];
      if (write_ctrl) begin
        retrain_en_o <= wdata_i[1];
        rec_en_o     <= wdata_i[2];
        oe_en_o      <= wdata_i[3];
        bist_o       <= wdata_i[4];
      end
      if (wr_i) begin
        unique case (addr_i)
          AddrPrbs: begin
            prbs_sel_o <= prbs_sel_e'((wdata_i[1:0] == 2'd3) ? 2'd2 : wdata_i[1:0]);
          end
          AddrPwTarget:  pw_target_o  <= wdata_i;
          AddrRingUnits: ring_units_o <= wdata_i;
          AddrDelay: begin
            delay_ovr_o      <= wdata_i[15];
            delay_ovr_code_o <= wdata_i[13:8];
          end
          AddrVref: begin
            vref_ovr_o      <= wdata_i[15];
            vref_ovr_code_o <= wdata_i[13:8];
          end
          AddrPw: begin
            pw_ovr_o      <= wdata_i[15];
            pw_ovr_code_o <= wdata_i[10:8];
          end
          AddrSrxTrim: begin
            srx_ovr_o      <= wdata_i[15];
            srx_ovr_code_o <= wdata_i[12:8];
          end
          AddrVmid: begin
            vmid_ovr_o      <= wdata_i[15];
            vmid_ovr_code_o <= wdata_i[11:8];
          end
          default: begin
            if (addr_i[5:4] == AddrTrim[5:4]) begin
              trim_ovr_o[addr_i[3:0]]      <= wdata_i[15];
              trim_ovr_code_o[addr_i[3:0]] <= wdata_i[13:8];
            end
          end
        endcase
      end
    end
  end

  // --------------------------------------------------------------------------
  // Error counters
  // --------------------------------------------------------------------------

  // Each counts word clocks with at least one error, saturating, and clears
  // on any write to its address.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      err_even_q <= '0;
      err_odd_q  <= '0;
      err_word_q <= '0;
    end else begin
      if (write_err_even) begin
        err_even_q <= '0;
      end else if (count_en_i && err_even_i && !(&err_even_q)) begin
        err_even_q <= err_even_q + 16'd1;
      end
      if (write_err_odd) begin
        err_odd_q <= '0;
      end else if (count_en_i && err_odd_i && !(&err_odd_q)) begin
        err_odd_q <= err_odd_q + 16'd1;
      end
      if (write_err_word) begin
        err_word_q <= '0;
      end else if (count_en_i && err_word_i && !(&err_word_q)) begin
        err_word_q <= err_word_q + 16'd1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Read
  // --------------------------------------------------------------------------

  logic [15:0] read_value;

  always_comb begin
    read_value = '0;
    unique case (addr_i)
      AddrCtrl:         read_value = {11'd0, bist_o, oe_en_o, rec_en_o, retrain_en_o, 1'b0};
      AddrStatus:       read_value = status_i;
      AddrPrbs:         read_value = {14'd0, prbs_sel_o};
      AddrCalFailed:    read_value = cal_failed_i;
      AddrDelay:        read_value = {delay_ovr_o, 1'b0, delay_ovr_code_o, 2'd0, delay_code_i};
      AddrVref:         read_value = {vref_ovr_o, 1'b0, vref_ovr_code_o, 2'd0, vref_code_i};
      AddrPw:           read_value = {pw_ovr_o, 4'd0, pw_ovr_code_o, 5'd0, pw_code_i};
      AddrSrxTrim:      read_value = {srx_ovr_o, 2'd0, srx_ovr_code_o, 3'd0, srx_trim_i};
      AddrVmid:         read_value = {vmid_ovr_o, 3'd0, vmid_ovr_code_o, 4'd0, vmid_code_i};
      AddrErrEven:      read_value = err_even_q;
      AddrErrOdd:       read_value = err_odd_q;
      AddrErrWord:      read_value = err_word_q;
      AddrRingPw:       read_value = ring_pw_count_i;
      AddrRingDelay:    read_value = ring_delay_count_i;
      AddrCodesPerUi:   read_value = {6'd0, codes_per_ui_i};
      AddrEyeEdges:     read_value = {eye_hi_i, eye_lo_i};
      AddrEyeWidth:     read_value = {8'd0, eye_fraction_i};
      AddrVrefEdges:    read_value = {2'd0, vref_hi_i, 2'd0, vref_lo_i};
      AddrTrainClocks:  read_value = train_clocks_i;
      AddrRetrainCount: read_value = retrain_count_i;
      AddrPwTarget:     read_value = pw_target_o;
      AddrRingUnits:    read_value = ring_units_o;
      default: begin
        if (addr_i[5:2] == AddrMapEven[5:2]) begin
          read_value = map_even_i[16*addr_i[1:0] +: 16];
        end else if (addr_i[5:2] == AddrMapOdd[5:2]) begin
          read_value = map_odd_i[16*addr_i[1:0] +: 16];
        end else if (addr_i[5:4] == AddrTrim[5:4]) begin
          read_value = {trim_ovr_o[addr_i[3:0]], 1'b0, trim_ovr_code_o[addr_i[3:0]],
                        2'd0, trim_i[addr_i[3:0]]};
        end
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_o <= '0;
    end else if (rd_i) begin
      rdata_o <= read_value;
    end
  end

endmodule
