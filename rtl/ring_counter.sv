// ============================================================================
// ring_counter.sv          ring oscillator edges over a word-clock window
// ============================================================================

module ring_counter #(
  parameter int unsigned Window = 256
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        ring_i,
  input  logic        start_i,
  output logic        done_o,
  output logic [15:0] count_o
);

  // --------------------------------------------------------------------------
  // Ring side
  // --------------------------------------------------------------------------

  // ring_i is faster than the word clock can sample, so it clocks its own
  // counter and the word side reads a Gray copy.
  logic        rst_ring_n;
  logic [15:0] ring_count_q;
  logic [15:0] ring_gray_q;

  reset_sync u_ring_reset (
    .clk_i  (ring_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ring_n)
  );

  always_ff @(posedge ring_i or negedge rst_ring_n) begin
    if (!rst_ring_n) begin
      ring_count_q <= '0;
      ring_gray_q  <= '0;
    end else begin
      ring_count_q <= ring_count_q + 16'd1;
      ring_gray_q  <= (ring_count_q + 16'd1) ^ ((ring_count_q + 16'd1) >> 1);
    end
  end

  // --------------------------------------------------------------------------
  // Word side
  // --------------------------------------------------------------------------

  logic [15:0] gray_sync, binary;
  logic [15:0] first_q;
  logic [$clog2(Window+4)-1:0] timer_q;
  logic        active_q;

  sync_2ff #(.Width(16)) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ring_gray_q),
    .q_o    (gray_sync)
  );

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      binary[i] = ^(gray_sync >> i);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q  <= '0;
      timer_q  <= '0;
      active_q <= 1'b0;
      done_o   <= 1'b0;
      count_o  <= '0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        first_q  <= binary;
        timer_q  <= '0;
        active_q <= 1'b1;
      end else if (active_q) begin
        timer_q <= timer_q + 1'b1;
        if (timer_q == $bits(timer_q)'(Window - 1)) begin
          active_q <= 1'b0;
          done_o   <= 1'b1;
          count_o  <= binary - first_q;
        end
      end
    end
  end

endmodule
