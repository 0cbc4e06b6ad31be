// ============================================================================
// delay_therm.sv           delay code to thermometer lines, one per edge
// ============================================================================

module delay_therm
  import dq_pkg::*;
(
  input  logic                clk_div_i,
  input  logic                rst_div_ni,
  input  logic [CodeBits-1:0] code_i,
  output logic [CodeMax-1:0]  therm_o,
  output logic [CodeBits-1:0] position_o
);

  // code_i comes from the word clock and changes by whole codes, so a value
  // is taken only when two successive synchronised samples agree.
  logic [CodeBits-1:0] code_sync, code_last_q, target_q;
  logic [CodeBits-1:0] position_q, position_d;

  sync_2ff #(.Width(CodeBits)) u_code_sync (
    .clk_i  (clk_div_i),
    .rst_ni (rst_div_ni),
    .d_i    (code_i),
    .q_o    (code_sync)
  );

  always_comb begin
    position_d = position_q;
    if (target_q > position_q) begin
      position_d = position_q + 1'b1;
    end else if (target_q < position_q) begin
      position_d = position_q - 1'b1;
    end
  end

  always_ff @(posedge clk_div_i or negedge rst_div_ni) begin
    if (!rst_div_ni) begin
      code_last_q <= '0;
      target_q    <= '0;
      position_q  <= '0;
      therm_o     <= '0;
    end else begin
      code_last_q <= code_sync;
      if (code_sync == code_last_q) begin
        target_q <= code_sync;
      end
      position_q <= position_d;
      for (int i = 0; i < CodeMax; i++) begin
        therm_o[i] <= (i < position_d);
      end
    end
  end

  assign position_o = position_q;

`ifndef SYNTHESIS
  // One unit load switches per strobe edge at most
  assert property (@(posedge clk_div_i) disable iff (!rst_div_ni)
                   $countones(therm_o ^ $past(therm_o)) <= 1);
`endif

endmodule
