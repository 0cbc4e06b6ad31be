// ============================================================================
// prbs_check.sv            self-synchronising PRBS checker
// ============================================================================

module prbs_check
  import dq_pkg::*;
#(
  parameter int unsigned Width = WordBits
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             valid_i,
  input  prbs_sel_e        sel_i,
  input  logic [Width-1:0] data_i,
  output logic [Width-1:0] errors_o
);

  logic [30:0]       history_q;
  logic [Width+30:0] stream;

  // Received bits, oldest first
  always_comb begin
    for (int i = 0; i < 31; i++) begin
      stream[30 - i] = history_q[i];
    end
    stream[Width + 30:31] = data_i;
  end

  always_comb begin
    for (int j = 0; j < Width; j++) begin
      unique case (sel_i)
        Prbs7:   errors_o[j] = stream[31 + j] ^ stream[25 + j] ^ stream[24 + j];
        Prbs15:  errors_o[j] = stream[31 + j] ^ stream[17 + j] ^ stream[16 + j];
        default: errors_o[j] = stream[31 + j] ^ stream[3 + j]  ^ stream[j];
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else if (valid_i) begin
      for (int i = 0; i < 31; i++) begin
        history_q[i] <= stream[Width + 30 - i];
      end
    end
  end

endmodule
