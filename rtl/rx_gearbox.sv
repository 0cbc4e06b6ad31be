// ============================================================================
// rx_gearbox.sv            deserialiser nibbles to 16-bit words
// ============================================================================

module rx_gearbox
  import dq_pkg::*;
(
  input  logic                              clk_div_i,
  input  logic                              rst_div_ni,
  input  logic [NumPins-1:0][3:0]           des_even_i,
  input  logic [NumPins-1:0][3:0]           des_odd_i,
  input  logic                              clk_word_i,
  input  logic                              rst_word_ni,
  input  logic                              restart_i,
  output logic                              valid_o,
  output logic [NumPins-1:0][7:0]           even_o,
  output logic [NumPins-1:0][7:0]           odd_o
);

  localparam int unsigned Depth     = 8;
  localparam int unsigned EntryBits = 2 * NumPins * 4;

  // --------------------------------------------------------------------------
  // Write side
  // --------------------------------------------------------------------------

  logic [Depth-1:0][EntryBits-1:0] fifo_q;
  logic [2:0]                      write_ptr_q;
  logic [2:0]                      write_gray_q;

  always_ff @(posedge clk_div_i or negedge rst_div_ni) begin
    if (!rst_div_ni) begin
      fifo_q       <= '0;
      write_ptr_q  <= 3'd0;
      write_gray_q <= 3'd0;
    end else begin
      fifo_q[write_ptr_q] <= {des_odd_i, des_even_i};
      write_ptr_q         <= write_ptr_q + 3'd1;
      write_gray_q        <= (write_ptr_q + 3'd1) ^ ((write_ptr_q + 3'd1) >> 1);
    end
  end

  // --------------------------------------------------------------------------
  // Read side
  // --------------------------------------------------------------------------

  logic [2:0] write_gray_sync;
  logic [2:0] write_ptr_sync;
  logic [2:0] read_ptr_q;
  logic       running_q;
  logic [2:0] seen_q;

  sync_2ff #(.Width(3)) u_write_gray_sync (
    .clk_i  (clk_word_i),
    .rst_ni (rst_word_ni),
    .d_i    (write_gray_q),
    .q_o    (write_gray_sync)
  );

  always_comb begin
    write_ptr_sync[2] = write_gray_sync[2];
    write_ptr_sync[1] = write_gray_sync[2] ^ write_gray_sync[1];
    write_ptr_sync[0] = write_gray_sync[2] ^ write_gray_sync[1] ^ write_gray_sync[0];
  end

  // The synchronised pointer is two word clocks old, by which time the writer
  // has moved on by four entries. Reading four entries behind it keeps both
  // the entry just written and the one about to be overwritten a clk_div
  // period away, and the pointer is then free-running because both sides run
  // at the same rate. The reader starts again whenever div4 is held in
  // reset, because the writer stops with it.
  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      read_ptr_q <= 3'd0;
      running_q  <= 1'b0;
      seen_q     <= 3'd0;
    end else if (restart_i) begin
      running_q <= 1'b0;
      seen_q    <= 3'd0;
    end else if (!running_q) begin
      seen_q <= write_ptr_sync;
      if (write_ptr_sync != seen_q && seen_q != 3'd0) begin
        running_q  <= 1'b1;
        read_ptr_q <= write_ptr_sync + 3'd2;
      end
    end else begin
      read_ptr_q <= read_ptr_q + 3'd2;
    end
  end

  logic [EntryBits-1:0] older, newer;

  assign older = fifo_q[read_ptr_q];
  assign newer = fifo_q[read_ptr_q + 3'd1];

  always_comb begin
    for (int p = 0; p < NumPins; p++) begin
      even_o[p] = {newer[4*p +: 4], older[4*p +: 4]};
      odd_o[p]  = {newer[4*NumPins + 4*p +: 4], older[4*NumPins + 4*p +: 4]};
    end
  end

  assign valid_o = running_q;

endmodule
