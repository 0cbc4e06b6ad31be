// ============================================================================
// prbs_gen.sv              word-parallel PRBS7, 15 and 31 source
// ============================================================================

module prbs_gen
  import dq_pkg::*;
#(
  parameter int unsigned Width   = WordBits,
  parameter int unsigned Outputs = NumPins
) (
  input  logic                            clk_i,
  input  logic                            rst_ni,
  input  logic                            en_i,
  input  prbs_sel_e                       sel_i,
  output logic [Outputs-1:0][Width-1:0]   words_o
);

  localparam logic [30:0] Seed = '1;

  logic [30:0]       history_q, history_d;
  logic [Width+30:0] stream;
  logic              locked_up;

  // Next bits, oldest first
  always_comb begin
    for (int i = 0; i < 31; i++) begin
      stream[30 - i] = history_q[i];
    end
    for (int j = 31; j < Width + 31; j++) begin
      unique case (sel_i)
        Prbs7:   stream[j] = stream[j - 6]  ^ stream[j - 7];
        Prbs15:  stream[j] = stream[j - 14] ^ stream[j - 15];
        default: stream[j] = stream[j - 28] ^ stream[j - 31];
      endcase
    end
    for (int i = 0; i < 31; i++) begin
      history_d[i] = stream[Width + 30 - i];
    end
  end

  // The all-zero state of the selected length never leaves itself.
  always_comb begin
    unique case (sel_i)
      Prbs7:   locked_up = (history_q[6:0] == '0);
      Prbs15:  locked_up = (history_q[14:0] == '0);
      default: locked_up = (history_q == '0);
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= Seed;
    end else if (locked_up) begin
      history_q <= Seed;
    end else if (en_i) begin
      history_q <= history_d;
    end
  end

  // Output p carries the stream plus its copy p bits older, which is the same
  // m-sequence at another shift, so the pins are not all in phase.
  for (genvar p = 0; p < Outputs; p++) begin : g_output
    if (p == 0) begin : g_plain
      assign words_o[p] = stream[Width + 30:31];
    end else begin : g_mixed
      assign words_o[p] = stream[Width + 30:31] ^ stream[Width + 30 - p:31 - p];
    end
  end

endmodule
