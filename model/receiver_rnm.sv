// ============================================================================
// receiver_rnm.sv          Strobe path, reference and slicers
// ============================================================================

`timescale 1ps/1fs

module receiver_rnm
  import rnm_pkg::*;
#(
  parameter int Pins     = 8,
  parameter int Lines    = 9,
  parameter int Slicers  = 16
) (
  input  logic                  strobe_far,
  input  real                   strobe_slew_v_per_ps,
  input  logic [62:0]           delay_therm,
  input  logic [5:0]            vref_code,
  input  logic [3:0]            vmid_code,
  input  logic [Slicers-1:0]    slicer_cal,
  input  logic [Slicers-1:0][5:0] slicer_trim,
  input  logic [4:0]            srx_trim,
  input  real                   vdd_rx,
  input  real                   temp_c,

  input  longint                newest_ui,
  input  real                   origin_ps,
  input  logic [Lines-1:0]      wire_bits [HistoryUi],

  output logic                  sample_even,
  output logic                  sample_odd,
  input  real                   sampled_even_v [Pins],
  input  real                   sampled_odd_v [Pins],
  input  logic                  sampled_even_done,
  input  logic                  sampled_odd_done,

  output real                   eye_threshold_v [Slicers+3],
  output logic                  eye_request,
  input  real                   eye_open_ps [Slicers+3],
  input  real                   eye_close_ps [Slicers+3],
  input  logic                  eye_done,

  output logic                  strobe_out,
  output logic [Pins-1:0]       even_q,
  output logic [Pins-1:0]       odd_q,
  output logic                  decided_even,
  output logic                  decided_odd,
  output logic [Slicers-1:0]    slicer_q,
  output real                   margin_ui,
  output real                   eye_width_ui,
  output real                   vref_v,
  output real                   supply_path_ui,
  output real                   supply_vref_ui,
  output real                   supply_vmid_ui,
  output longint                decisions,
  output longint                errors
);

  // --------------------------------------------------------------------------
  // Parameters from the block benches
  // --------------------------------------------------------------------------

  real vdd_v;                   // supply at which the tables were taken, V
  real temp_ref_c;              // temperature of the tables, C
  real vmid_table_v [16];       // VMID per vmid_code at vdd_v, V
  real vmid_supply_coefficient; // relative VMID change per relative supply change
  real strobe_mean_v;           // far-pad strobe's mean, where its crossings were taken, V
  real strobe_rise_slew;        // far-pad strobe slope at that level, V/ps
  real strobe_fall_slew;
  real srx_offset_v;            // strobe_rx threshold above VMID at trim 0, V
  real srx_step_v;              // strobe_rx threshold per trim code, V
  real regulator_settle_ps;     // VREG's time constant after a supply step, 0 for none
  real trim_step_v;             // slicer threshold per trim code, V
  real sample_offset_ps;        // slicer clock edge to its sampling instant, ps
  real aperture_ps;             // slicer aperture, ps

  // Assumed rather than measured: ngspice devices are silent in transient.
  real offset_sigma_v;          // slicer offset before trim, one sigma, V
  real noise_sigma_v;           // input-referred noise of a decision, rms V
  real jitter_sigma_ps;         // random jitter of a sampling instant, rms ps

  real slicer_offset_v [Slicers];
  real vref_table_v [64];       // VREF per code at vdd_v, V
  real vref_supply_coefficient [64];
  int  delay_points;            // codes at which the path was measured
  real delay_codes [64];
  real delay_rise_ps [64];      // strobe_rx IN rising to OUT rising, ps
  real delay_fall_ps [64];      // strobe_rx IN falling to OUTB rising, ps
  real supply_coefficient [64]; // S, relative delay per relative supply step
  real temp_coefficient [64];   // K_T, relative delay per C

  // Code 0's delay change through the measured 5% supply step, per edge
  // launched that long after the step started
  localparam int  StepLimit = 256;
  localparam real StepShare = -0.05;
  real step_edge_ps;
  int  step_points [2];
  real step_time_ps [2][StepLimit];
  real step_change_ps [2][StepLimit];

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------

  localparam real SlopeStepV = 5e-3;       // VREF step either side for the eye edges' slope

  real edge_ps_per_v;           // eye edge shift per volt of threshold at VREF
  real step_start_ps;           // when vdd_rx left vdd_v, -1 while it is there
  int  delay_code;
  real nominal_sample_ps [2];   // sampling instant without jitter, odd and even
  real slicer_margin_ui [Slicers];

  // VREF(code) = table(code) * (1 + c(code) * dVDD/VDD), dVDD on the receiving die
  function automatic real vref_at(int code, real supply_v);
    return vref_table_v[code] * (1.0 + vref_supply_coefficient[code] * (supply_v / vdd_v - 1.0));
  endfunction

  // VMID(code) = table(code) * (1 + c * dVDD/VDD), the ladder's tap 22 + code
  function automatic real vmid_at(int code, real supply_v);
    return vmid_table_v[code] * (1.0 + vmid_supply_coefficient * (supply_v / vdd_v - 1.0));
  endfunction

  // strobe_rx threshold = VMID + offset + trim * step
  function automatic real srx_threshold_v(real supply_v);
    return vmid_at(vmid_code, supply_v) + srx_offset_v + $signed(srx_trim) * srx_step_v;
  endfunction

  // delay(code) = table(code) * (1 + K_T * (T - T_ref)) + supply shift
  function automatic real path_delay_ps(bit rising, int code);
    return table_at(rising ? 0 : 1, code) * (1.0 + table_at(3, code) * (temp_c - temp_ref_c))
         + supply_shift_ps(rising, code);
  endfunction

  // shift = k * (step0(t) + (S(code) * d * table(code) - step0(end)) * (1 - e^(-t/tau)))
  // with d the measured step of -5%, t the time since vdd_rx left vdd_v and
  // k the departure against d. step0 ends tens of ns after the step, before
  // strobe_reg's reference has followed, so every code moves on from there
  // to its own static change. The measured step had a ramp of its own, so k
  // divides the present departure by the share of that ramp done by t.
  function automatic real supply_shift_ps(bit rising, int code);
    real since_ps;
    real scale;
    real static_ps;
    real lag;
    int  column;
    if (step_start_ps < 0.0) return 0.0;
    since_ps  = $realtime - step_start_ps;
    if (since_ps < 1.0) return 0.0;
    column    = rising ? 0 : 1;
    scale     = (vdd_rx / vdd_v - 1.0) / StepShare / smaller(since_ps / step_edge_ps, 1.0);
    static_ps = table_at(2, code) * StepShare * table_at(column, code);
    lag       = regulator_settle_ps > 0.0 ? 1.0 - $exp(-since_ps / regulator_settle_ps) : 1.0;
    return scale * (step_at(column, since_ps)
                    + (static_ps - step_change_ps[column][step_points[column] - 1]) * lag);
  endfunction

  // Linear between the measured edges, 0 before the first, held after the last
  function automatic real step_at(int column, real since_ps);
    int n;
    n = step_points[column];
    if (since_ps <= step_time_ps[column][0]) return 0.0;
    for (int i = 1; i < n; i++)
      if (since_ps <= step_time_ps[column][i])
        return step_change_ps[column][i - 1] + (step_change_ps[column][i] - step_change_ps[column][i - 1])
             * (since_ps - step_time_ps[column][i - 1]) / (step_time_ps[column][i] - step_time_ps[column][i - 1]);
    return step_change_ps[column][n - 1];
  endfunction

  // Piecewise linear over the measured codes
  function automatic real table_value(int column, int i);
    case (column)
      0:       return delay_rise_ps[i];
      1:       return delay_fall_ps[i];
      2:       return supply_coefficient[i];
      default: return temp_coefficient[i];
    endcase
  endfunction

  function automatic real table_at(int column, int code);
    if (code <= delay_codes[0]) return table_value(column, 0);
    for (int i = 1; i < delay_points; i++)
      if (code <= delay_codes[i])
        return table_value(column, i - 1) + (table_value(column, i) - table_value(column, i - 1))
             * (code - delay_codes[i - 1]) / (delay_codes[i] - delay_codes[i - 1]);
    return table_value(column, delay_points - 1);
  endfunction

  // Threshold of slicer k: VREF + offset + trim * step
  function automatic real slicer_threshold_v(int k);
    return vref_v + slicer_offset_v[k] + $signed(slicer_trim[k]) * trim_step_v;
  endfunction

  initial begin
    int unsigned seed_value;

    vdd_v               = scalar("vdd_v");
    temp_ref_c          = scalar("temp_c");
    vmid_supply_coefficient = scalar("vmid_supply_coefficient");
    strobe_mean_v       = scalar("strobe_far_mean_v");
    strobe_rise_slew    = scalar("strobe_far_rise_slew_v_per_ps");
    strobe_fall_slew    = scalar("strobe_far_fall_slew_v_per_ps");
    srx_offset_v        = scalar("srx_offset_v");
    srx_step_v          = scalar("srx_trim_step_v");
    regulator_settle_ps = scalar("regulator_settle_ps");
    trim_step_v         = scalar("slicer_trim_step_v");
    sample_offset_ps    = scalar("slicer_sample_offset_ps");
    aperture_ps         = scalar("slicer_aperture_ps");
    offset_sigma_v      = scalar("slicer_offset_sigma_v");
    noise_sigma_v       = scalar("noise_sigma_v");
    jitter_sigma_ps     = scalar("jitter_sigma_ps");

    assert (count("vref_v") == 64 && count("vref_supply_coefficient") == 64)
      else $fatal(1, "receiver_rnm: VREF tables need 64 codes");
    for (int code = 0; code < 64; code++) begin
      vref_table_v[code]            = item("vref_v", code);
      vref_supply_coefficient[code] = item("vref_supply_coefficient", code);
    end
    for (int code = 1; code < 64; code++)
      assert (vref_table_v[code] > vref_table_v[code - 1])
        else $error("receiver_rnm: VREF not monotonic at code %0d", code);
    assert (count("vmid_v") == 16) else $fatal(1, "receiver_rnm: VMID table needs 16 codes");
    for (int code = 0; code < 16; code++) vmid_table_v[code] = item("vmid_v", code);
    for (int code = 1; code < 16; code++)
      assert (vmid_table_v[code] >= vmid_table_v[code - 1])
        else $error("receiver_rnm: VMID falls at code %0d", code);

    delay_points = count("delay_codes");
    assert (delay_points >= 2 && delay_points <= 64)
      else $fatal(1, "receiver_rnm: %0d delay codes", delay_points);
    for (int i = 0; i < delay_points; i++) begin
      delay_codes[i]        = item("delay_codes", i);
      delay_rise_ps[i]      = item("delay_rise_ps", i);
      delay_fall_ps[i]      = item("delay_fall_ps", i);
      supply_coefficient[i] = item("delay_supply_coefficient", i);
      temp_coefficient[i]   = item("delay_temp_coefficient_per_c", i);
      if (i > 0)
        assert (delay_codes[i] > delay_codes[i - 1] && delay_rise_ps[i] > delay_rise_ps[i - 1])
          else $error("receiver_rnm: strobe delay not monotonic at code %0d", int'(delay_codes[i]));
    end
    assert (trim_step_v > 0.0 && srx_step_v > 0.0)
      else $fatal(1, "receiver_rnm: a trim step is not positive");
    step_edge_ps = scalar("delay_supply_step_edge_ps");
    for (int column = 0; column < 2; column++) begin
      string side;
      side = column == 0 ? "rise" : "fall";
      step_points[column] = count({"delay_supply_step_", side, "_ps"});
      assert (step_points[column] >= 1 && step_points[column] <= StepLimit &&
              count({"delay_supply_step_", side, "_time_ps"}) == step_points[column])
        else $fatal(1, "receiver_rnm: supply step table of the %s edge", side);
      for (int i = 0; i < step_points[column]; i++) begin
        step_time_ps[column][i]   = item({"delay_supply_step_", side, "_time_ps"}, i);
        step_change_ps[column][i] = item({"delay_supply_step_", side, "_ps"}, i);
        if (i > 0)
          assert (step_time_ps[column][i] > step_time_ps[column][i - 1])
            else $fatal(1, "receiver_rnm: supply step times of the %s edge out of order", side);
      end
    end
    assert (step_edge_ps > 0.0) else $fatal(1, "receiver_rnm: supply step edge not positive");
    assert (regulator_settle_ps >= 0.0 && aperture_ps >= 0.0)
      else $fatal(1, "receiver_rnm: negative settling or aperture");

    if (!$value$plusargs("seed=%d", seed_value)) $fatal(1, "receiver_rnm: no +seed=N given");
    seed(seed_value);
    for (int k = 0; k < Slicers; k++) slicer_offset_v[k] = offset_sigma_v * gaussian();

    step_start_ps = -1.0;
    strobe_out   = 1'b0;
    sample_even  = 1'b0;
    sample_odd   = 1'b0;
    eye_request  = 1'b0;
    decided_even = 1'b0;
    decided_odd  = 1'b0;
    slicer_q     = '0;
    even_q       = '0;
    odd_q        = '0;
    margin_ui    = 0.0;
    eye_width_ui = 0.0;
    supply_path_ui = 0.0;
    supply_vref_ui = 0.0;
    supply_vmid_ui = 0.0;
    edge_ps_per_v  = 0.0;
    decisions    = 0;
    errors       = 0;
    for (int k = 0; k < Slicers + 3; k++) eye_threshold_v[k] = 0.0;
  end

  // --------------------------------------------------------------------------
  // Code inputs
  // --------------------------------------------------------------------------

  always_comb begin
    delay_code = 0;
    for (int line = 0; line < 63; line++) delay_code += int'(delay_therm[line]);
  end

  always @(delay_therm)
    assert (delay_therm == 63'((64'(1) << delay_code) - 1))
      else $error("receiver_rnm: delay_therm %h is not a thermometer code", delay_therm);

  always @(vref_code, vdd_rx) vref_v = vref_at(vref_code, vdd_rx);

  // --------------------------------------------------------------------------
  // Strobe path
  // --------------------------------------------------------------------------

  always @(vdd_rx) begin
    if (magnitude(vdd_rx / vdd_v - 1.0) < 1e-6) step_start_ps = -1.0;
    else if (step_start_ps < 0.0) step_start_ps = $realtime;
  end

  always @(strobe_far) begin
    real now_ps;
    real cross_ps;
    real path_ps;
    real overdrive_v;

    now_ps = $realtime;

    // The duty error follows the strobe's mean less VMID, the offset and
    // the trim: a threshold above the mean crosses late on the rising edge
    // and early on the falling one.
    overdrive_v = srx_threshold_v(vdd_rx) - strobe_mean_v;
    cross_ps    = strobe_far ? now_ps + overdrive_v / strobe_slew_v_per_ps
                             : now_ps - overdrive_v / strobe_slew_v_per_ps;
    path_ps     = path_delay_ps(strobe_far, delay_code);
    assert (path_ps > 0.0) else $error("receiver_rnm: path delay %f ps", path_ps);
    schedule_clock(strobe_far, cross_ps + path_ps);
    supply_terms();
  end

  // --------------------------------------------------------------------------
  // Margin terms of the receiving die's supply
  // --------------------------------------------------------------------------

  // What the supply's departure from the tables' own costs at the present
  // codes, each in UI: the path delay, VREF through the eye edges' slope,
  // and VMID through the strobe's slope.
  function automatic void supply_terms();
    real rise_ps;
    real fall_ps;
    real vmid_v;
    rise_ps = magnitude(supply_shift_ps(1'b1, delay_code));
    fall_ps = magnitude(supply_shift_ps(1'b0, delay_code));
    supply_path_ui = larger(rise_ps, fall_ps) / UiPs;
    supply_vref_ui = magnitude(vref_at(vref_code, vdd_rx) - vref_at(vref_code, vdd_v)) * edge_ps_per_v / UiPs;
    vmid_v         = magnitude(vmid_at(vmid_code, vdd_rx) - vmid_at(vmid_code, vdd_v));
    supply_vmid_ui = vmid_v / smaller(strobe_rise_slew, strobe_fall_slew) / UiPs;
  endfunction

  task automatic schedule_clock(bit rising, real edge_ps);
    real sample_ps;
    sample_ps = edge_ps + sample_offset_ps;
    fork
      begin
        if (edge_ps > $realtime) #(edge_ps - $realtime);
        strobe_out = rising;
        nominal_sample_ps[rising] = sample_ps;
        #(sample_offset_ps + jitter_sigma_ps * gaussian());
        if (rising) sample_even = ~sample_even;
        else        sample_odd  = ~sample_odd;
      end
    join_none
  endtask

  // --------------------------------------------------------------------------
  // Slicers
  // --------------------------------------------------------------------------

  // Bit whose eye centre lies nearest the sampling instant, and the margin
  // to the nearer edge of that eye less half the aperture
  function automatic real margin_of(int k, real sample_ps, output longint u);
    real centre_ps;
    real tau_ps;
    centre_ps = 0.5 * (eye_open_ps[k] + eye_close_ps[k]);
    u         = longint'($floor((sample_ps - origin_ps - centre_ps) / UiPs + 0.5));
    tau_ps    = sample_ps - origin_ps - u * UiPs;
    return (smaller(tau_ps - eye_open_ps[k], eye_close_ps[k] - tau_ps) - 0.5 * aperture_ps) / UiPs;
  endfunction

  task automatic decide(bit odd, const ref real sampled_v [Pins]);
    int     k;
    real    input_v;
    longint u;
    bit     sent;
    real    least;

    for (int pin = 0; pin < Pins; pin++) begin
      k       = 2 * pin + int'(odd);
      input_v = slicer_cal[k] ? vref_v : sampled_v[pin];
      slicer_q[k] = (input_v + noise_sigma_v * gaussian() - slicer_threshold_v(k)) > 0.0;
      if (odd) odd_q[pin]  = slicer_q[k];
      else     even_q[pin] = slicer_q[k];

      slicer_margin_ui[k] = margin_of(k, nominal_sample_ps[!odd], u);
      if (!slicer_cal[k] && u >= 0 && u <= newest_ui && u > newest_ui - HistoryUi) begin
        sent       = wire_bits[u % HistoryUi][pin];
        decisions += 1;
        if (sent != slicer_q[k]) errors += 1;
      end
    end

    least = slicer_margin_ui[0];
    for (int j = 1; j < Slicers; j++) least = smaller(least, slicer_margin_ui[j]);
    margin_ui = least;
  endtask

  always @(sampled_even_done) begin
    decide(1'b0, sampled_even_v);
    decided_even = ~decided_even;
  end

  always @(sampled_odd_done) begin
    decide(1'b1, sampled_odd_v);
    decided_odd = ~decided_odd;
  end

  // --------------------------------------------------------------------------
  // Eye at the present thresholds
  // --------------------------------------------------------------------------

  always @(posedge strobe_out) begin
    bit changed;
    changed = 1'b0;
    for (int k = 0; k < Slicers; k++)
      if (!slicer_cal[k] && magnitude(slicer_threshold_v(k) - eye_threshold_v[k]) > 1e-4)
        changed = 1'b1;
    if (magnitude(vref_v - eye_threshold_v[Slicers]) > 1e-4) changed = 1'b1;
    if (changed) begin
      for (int k = 0; k < Slicers; k++) eye_threshold_v[k] = slicer_threshold_v(k);
      eye_threshold_v[Slicers]     = vref_v;
      eye_threshold_v[Slicers + 1] = vref_v + SlopeStepV;
      eye_threshold_v[Slicers + 2] = vref_v - SlopeStepV;
      eye_request = ~eye_request;
    end
  end

  always @(eye_done) begin
    real open_slope;
    real close_slope;
    eye_width_ui  = (eye_close_ps[Slicers] - eye_open_ps[Slicers]) / UiPs;
    open_slope    = (eye_open_ps[Slicers + 1] - eye_open_ps[Slicers + 2]) / (2.0 * SlopeStepV);
    close_slope   = (eye_close_ps[Slicers + 1] - eye_close_ps[Slicers + 2]) / (2.0 * SlopeStepV);
    edge_ps_per_v = larger(magnitude(open_slope), magnitude(close_slope));
  end

endmodule
