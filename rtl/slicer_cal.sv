// ============================================================================
// slicer_cal.sv            offset calibration of the sixteen slicers
// ============================================================================

module slicer_cal
  import dq_pkg::*;
#(
  parameter int unsigned SettleClocks = 4,
  parameter int unsigned SampleClocks = 8
) (
  input  logic                            clk_i,
  input  logic                            rst_ni,
  input  logic                            start_i,
  input  logic [NumSlicers-1:0]           q_i,
  output logic                            busy_o,
  output logic [NumSlicers-1:0]           cal_o,
  output logic [NumSlicers-1:0][5:0]      trim_o,
  output logic [NumSlicers-1:0]           failed_o
);

  localparam logic signed [5:0] TrimMin = -6'sd32;
  localparam logic signed [5:0] TrimMax =  6'sd31;

  typedef enum logic [1:0] {
    CalIdle,
    CalSettle,
    CalSample,
    CalDecide
  } cal_state_e;

  cal_state_e state_q, state_d;

  logic [3:0]                   timer_q;
  logic                         first_q;
  logic [NumSlicers-1:0][3:0]   ones_q;
  logic [NumSlicers-1:0]        level_q;
  logic [NumSlicers-1:0]        finished_q;
  logic [NumSlicers-1:0]        high;

  // --------------------------------------------------------------------------
  // Step control
  // --------------------------------------------------------------------------

  always_comb begin
    state_d = state_q;
    unique case (state_q)
      CalIdle:   if (start_i) state_d = CalSettle;
      CalSettle: if (timer_q == 4'(SettleClocks - 1)) state_d = CalSample;
      CalSample: if (timer_q == 4'(SampleClocks - 1)) state_d = CalDecide;
      CalDecide: begin
        if (&finished_q) state_d = CalIdle;
        else             state_d = CalSettle;
      end
      default:   state_d = CalIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= CalIdle;
      timer_q <= '0;
    end else begin
      state_q <= state_d;
      timer_q <= (state_d != state_q) ? '0 : timer_q + 4'd1;
    end
  end

  // --------------------------------------------------------------------------
  // Per-slicer search
  // --------------------------------------------------------------------------

  // Each decision is a majority of SampleClocks samples of Q, because noise
  // makes Q dither once the trim is within a step of the offset.
  always_comb begin
    for (int k = 0; k < NumSlicers; k++) begin
      high[k] = (ones_q[k] > 4'(SampleClocks / 2));
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q    <= 1'b0;
      ones_q     <= '0;
      level_q    <= '0;
      finished_q <= '0;
      trim_o     <= '0;
      failed_o   <= '0;
    end else begin
      unique case (state_q)
        CalIdle: begin
          if (start_i) begin
            first_q    <= 1'b1;
            finished_q <= '0;
            failed_o   <= '0;
            trim_o     <= '0;
          end
        end
        CalSettle: begin
          ones_q <= '0;
        end
        CalSample: begin
          for (int k = 0; k < NumSlicers; k++) begin
            ones_q[k] <= ones_q[k] + {3'd0, q_i[k]};
          end
        end
        CalDecide: begin
          first_q <= 1'b0;
          for (int k = 0; k < NumSlicers; k++) begin
            if (first_q) begin
              level_q[k] <= high[k];
              trim_o[k]  <= high[k] ? 6'd1 : 6'h3F;
            end else if (!finished_q[k]) begin
              if (high[k] != level_q[k]) begin
                finished_q[k] <= 1'b1;
              end else if ($signed(trim_o[k]) == (level_q[k] ? TrimMax : TrimMin)) begin
                finished_q[k] <= 1'b1;
                failed_o[k]   <= 1'b1;
              end else begin
                trim_o[k] <= level_q[k] ? trim_o[k] + 6'd1 : trim_o[k] - 6'd1;
              end
            end
          end
        end
        default: ;
      endcase
    end
  end

  assign busy_o = (state_q != CalIdle);
  assign cal_o  = busy_o ? '1 : '0;

endmodule
