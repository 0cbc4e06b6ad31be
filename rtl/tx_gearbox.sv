// ============================================================================
// tx_gearbox.sv            16-bit words to 4-bit serialiser nibbles
// ============================================================================

module tx_gearbox
  import dq_pkg::*;
(
  input  logic                              clk_word_i,
  input  logic                              rst_word_ni,
  input  logic                              clk_ser_i,
  input  logic                              rst_ser_ni,
  input  logic [NumPins-1:0][WordBits-1:0]  word_i,
  input  logic                              strobe_en_i,
  output logic [NumPins-1:0][3:0]           ser_d_o,
  output logic [3:0]                        strobe_d_o
);

  localparam logic [3:0] StrobeNibble = 4'b0101;

  // --------------------------------------------------------------------------
  // Word side
  // --------------------------------------------------------------------------

  logic [NumPins-1:0][WordBits-1:0] word_q;
  logic                             strobe_en_q;
  logic                             frame_q;

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_q      <= '0;
      strobe_en_q <= 1'b0;
      frame_q     <= 1'b0;
    end else begin
      word_q      <= word_i;
      strobe_en_q <= strobe_en_i;
      frame_q     <= ~frame_q;
    end
  end

  // --------------------------------------------------------------------------
  // Serial side
  // --------------------------------------------------------------------------

  // clk_ser and clk_word share one source, so the word-side flops are read
  // directly. frame_q changes once a word, and the first clk_ser edge that
  // sees the change carries nibble 0 of the new word.
  logic       frame_seen_q;
  logic [1:0] phase_q, phase_d;

  always_comb begin
    if (frame_q != frame_seen_q) begin
      phase_d = 2'd0;
    end else begin
      phase_d = phase_q + 2'd1;
    end
  end

  always_ff @(posedge clk_ser_i or negedge rst_ser_ni) begin
    if (!rst_ser_ni) begin
      frame_seen_q <= 1'b0;
      phase_q      <= 2'd0;
      strobe_d_o   <= '0;
    end else begin
      frame_seen_q <= frame_q;
      phase_q      <= phase_d;
      strobe_d_o   <= strobe_en_q ? StrobeNibble : 4'b0000;
    end
  end

  for (genvar p = 0; p < NumPins; p++) begin : g_pin
    always_ff @(posedge clk_ser_i or negedge rst_ser_ni) begin
      if (!rst_ser_ni) begin
        ser_d_o[p] <= '0;
      end else begin
        ser_d_o[p] <= word_q[p][4*phase_d +: 4];
      end
    end
  end

endmodule
