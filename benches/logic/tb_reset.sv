// ============================================================================
// tb_reset.sv              unknown outputs of dq_ctrl after reset
// ============================================================================

`timescale 1ps/1fs

module tb_reset;

  localparam real SerPeriodPs = 3125.0;
  localparam int  ResetWords  = 10;
  localparam int  RunWords    = 1500;
  localparam int  OutputBits  = 128 + 1 + 16 + 32 + 4 + 1 + 1 + 3 + 63 + 6 + 4 + 16 + 96 + 5 + 1 + 1 + 1
                                + 1 + 16;

  // --------------------------------------------------------------------------
  // Clocks and stimulus
  // --------------------------------------------------------------------------

  logic clk_ser  = 1'b0;
  logic clk_word = 1'b0;
  logic clk_div  = 1'b0;
  logic ring_out = 1'b0;
  logic rst_n;

  always #(SerPeriodPs / 2) clk_ser = ~clk_ser;

  int ser_count = 0;
  always @(posedge clk_ser) begin
    if (ser_count % 4 == 0) clk_word = 1'b1;
    if (ser_count % 4 == 2) clk_word = 1'b0;
    ser_count += 1;
  end

  logic [7:0][15:0] tx_word  = '0;
  logic             reg_wr   = 1'b0;
  logic             reg_rd   = 1'b0;
  logic [5:0]       reg_addr = '0;
  logic [15:0]      reg_wdata = '0;
  logic [7:0][3:0]  des_even = '0;
  logic [7:0][3:0]  des_odd  = '0;
  logic [15:0]      slicer_q = '0;

  logic [7:0][15:0] rx_word;
  logic             rx_valid;
  logic [15:0]      reg_rdata;
  logic [7:0][3:0]  ser_d;
  logic [3:0]       strobe_d;
  logic             oe, rec;
  logic [2:0]       pw_code;
  logic [62:0]      delay_therm;
  logic [5:0]       vref_code;
  logic [3:0]       vmid_code;
  logic [15:0]      slicer_cal;
  logic [15:0][5:0] slicer_trim;
  logic [4:0]       srx_trim;
  logic             ring_en, ring_sel;
  logic             div_rst_n;
  logic             trained;
  logic [15:0]      cal_failed;

  // The divided strobe runs only once div4 is released, as in the slice.
  always @(posedge clk_ser) begin
    if (div_rst_n === 1'b1) clk_div <= #(1000.0) ~clk_div;
  end

  always #(9000.0) ring_out = (ring_en === 1'b1) ? ~ring_out : 1'b0;

  dq_ctrl u_ctrl (
    .clk_word    (clk_word),
    .clk_ser     (clk_ser),
    .clk_div     (clk_div),
    .rst_n       (rst_n),
    .tx_word     (tx_word),
    .rx_word     (rx_word),
    .rx_valid    (rx_valid),
    .reg_wr      (reg_wr),
    .reg_rd      (reg_rd),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .ser_d       (ser_d),
    .strobe_d    (strobe_d),
    .des_even    (des_even),
    .des_odd     (des_odd),
    .oe          (oe),
    .rec         (rec),
    .pw_code     (pw_code),
    .delay_therm (delay_therm),
    .vref_code   (vref_code),
    .vmid_code   (vmid_code),
    .slicer_cal  (slicer_cal),
    .slicer_trim (slicer_trim),
    .slicer_q    (slicer_q),
    .srx_trim    (srx_trim),
    .ring_en     (ring_en),
    .ring_sel    (ring_sel),
    .ring_out    (ring_out),
    .div_rst_n   (div_rst_n),
    .trained     (trained),
    .cal_failed  (cal_failed)
  );

  // --------------------------------------------------------------------------
  // Unknown bits
  // --------------------------------------------------------------------------

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] unknown = '0;
  bit                    watching = 1'b0;

  assign outputs = {rx_word, rx_valid, reg_rdata, ser_d, strobe_d, oe, rec, pw_code, delay_therm,
                    vref_code, vmid_code, slicer_cal, slicer_trim, srx_trim, ring_en, ring_sel, div_rst_n,
                    trained, cal_failed};

  always @(negedge clk_ser) begin
    if (watching) begin
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Register reads
  // --------------------------------------------------------------------------

  // Every address is read, because a register that is never read shows no
  // unknown on any output.
  int unknown_register_bits = 0;

  task automatic read_every_address(string when);
    int bits;
    for (int address = 0; address < 64; address++) begin
      @(negedge clk_word);
      reg_addr = 6'(address);
      reg_rd   = 1'b1;
      @(negedge clk_word);
      reg_rd   = 1'b0;
      bits = 0;
      for (int i = 0; i < 16; i++) begin
        if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz) bits += 1;
      end
      if (bits != 0) $display("unknown register 0x%02h %s: %0d bits (%b)", address, when, bits, reg_rdata);
      unknown_register_bits += bits;
    end
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  // rst_n starts unknown and falls, as at power-up, then pulses again while
  // the sequencer is busy.
  initial begin
    int total;
    #(SerPeriodPs / 3);
    rst_n = 1'b0;
    repeat (2) @(posedge clk_word);
    watching = 1'b1;
    repeat (ResetWords) @(posedge clk_word);
    rst_n = 1'b1;
    read_every_address("after the first reset");
    repeat (RunWords) @(posedge clk_word);
    read_every_address("before the second reset");
    rst_n = 1'b0;
    repeat (ResetWords) @(posedge clk_word);
    rst_n = 1'b1;
    read_every_address("after the second reset");
    repeat (RunWords) @(posedge clk_word);
    read_every_address("at the end");

    total = 0;
    for (int i = 0; i < OutputBits; i++) total += unknown[i];
    $display("reset_unknown_outputs = %0d", total);
    $display("reset_unknown_register_bits = %0d", unknown_register_bits);
    total += unknown_register_bits;
    $display("reset_unknowns = %0d", total);
    if (total != 0) $fatal(1, "tb_reset: %0d output or register bits were unknown", total);
    $finish;
  end

endmodule
