// ============================================================================
// rx_align.sv              word alignment of one pin's received stream
// ============================================================================

module rx_align
  import dq_pkg::*;
(
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                valid_i,
  input  logic [7:0]          even_i,
  input  logic [7:0]          odd_i,
  input  logic                clear_i,
  input  logic                search_i,
  output logic                locked_o,
  output logic [WordBits-1:0] word_o
);

  localparam int unsigned LockWords = 4;

  // --------------------------------------------------------------------------
  // Interleave and window
  // --------------------------------------------------------------------------

  // swap selects which slicer took the earlier bit of each pair, which depends
  // on where the divided clock's edge falls.
  logic [WordBits-1:0]   chunk_even_first, chunk_odd_first, chunk;
  logic [WordBits-1:0]   previous_q;
  logic [2*WordBits-1:0] window;
  logic                  swap_q;
  logic [3:0]            offset_q;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      chunk_even_first[2*k]     = even_i[k];
      chunk_even_first[2*k + 1] = odd_i[k];
      chunk_odd_first[2*k]      = odd_i[k];
      chunk_odd_first[2*k + 1]  = even_i[k];
    end
  end

  assign chunk  = swap_q ? chunk_odd_first : chunk_even_first;
  assign window = {chunk, previous_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q <= '0;
      word_o     <= '0;
    end else if (valid_i) begin
      previous_q <= chunk;
      word_o     <= window[{1'b0, offset_q} +: WordBits];
    end
  end

  // --------------------------------------------------------------------------
  // Search
  // --------------------------------------------------------------------------

  // A candidate is judged two words after it is chosen, when both halves of
  // the window and the output register hold bits taken with it.
  logic [1:0] wait_q;
  logic [2:0] match_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      swap_q   <= 1'b0;
      offset_q <= '0;
      wait_q   <= '0;
      match_q  <= '0;
      locked_o <= 1'b0;
    end else if (clear_i) begin
      locked_o <= 1'b0;
      wait_q   <= '0;
      match_q  <= '0;
    end else if (!search_i) begin
      wait_q  <= 2'd2;
      match_q <= '0;
    end else if (valid_i && !locked_o) begin
      if (wait_q != 2'd0) begin
        wait_q <= wait_q - 2'd1;
      end else if (word_o == AlignWord) begin
        match_q  <= match_q + 3'd1;
        locked_o <= (match_q == 3'(LockWords - 1));
      end else begin
        {swap_q, offset_q} <= {swap_q, offset_q} + 5'd1;
        wait_q             <= 2'd2;
        match_q            <= '0;
      end
    end
  end

endmodule
