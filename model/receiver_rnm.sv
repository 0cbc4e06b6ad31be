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

  output real                   eye_threshold_v [Slicers+1],
  output logic                  eye_request,
  input  real                   eye_open_ps [Slicers+1],
  input  real                   eye_close_ps [Slicers+1],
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
  output longint                decisions,
  output longint                errors
);

  // --------------------------------------------------------------------------
  // Parameters from the block benches
  // --------------------------------------------------------------------------

  real vdd_v;                   // supply at which the tables were taken, V
  real temp_ref_c;              // temperature of the tables, C
  real vmid_ratio;              // VMID / VDD
  real srx_offset_v;            // strobe_rx threshold above VMID at trim 0, V
  real srx_step_v;              // strobe_rx threshold per trim code, V
  real regulator_settle_ps;     // strobe-path supply time constant, 0 for none
  real trim_step_v;             // slicer threshold per trim code, V
  real sample_offset_ps;        // slicer clock edge to its sampling instant, ps
  real aperture_ps;             // slicer aperture, ps

  // Assumed rather than measured: ngspice devices are silent in transient.
  real offset_sigma_v;          // slicer offset before trim, one sigma, V
  real noise_sigma_v;           // input-referred noise of a decision, rms V
  real jitter_sigma_ps;         // random jitter of a sampling instant, rms ps

  real slicer_offset_v [Slicers];
  real vref_ratio [64];         // VREF / VDD per code
  int  delay_points;            // codes at which the path was measured
  real delay_codes [64];
  real delay_rise_ps [64];      // strobe_rx IN rising to OUT rising, ps
  real delay_fall_ps [64];      // strobe_rx IN falling to OUTB rising, ps
  real supply_coefficient [64]; // S, relative delay per relative supply step
  real temp_coefficient [64];   // K_T, relative delay per C

  // --------------------------------------------------------------------------
  // Equations
  // --------------------------------------------------------------------------

  real vdd_path_v;              // strobe path's supply behind the regulator, V
  real last_path_ps;
  int  delay_code;
  real nominal_sample_ps [2];   // sampling instant without jitter, odd and even
  real slicer_margin_ui [Slicers];

  // VREF(code) = ratio(code) * VDD of the receiving die
  function automatic real vref_at(int code);
    return vref_ratio[code] * vdd_rx;
  endfunction

  // Threshold of strobe_rx against the far-pad strobe's own mid-level
  function automatic real srx_threshold_v();
    return vmid_ratio * vdd_rx + srx_offset_v + $signed(srx_trim) * srx_step_v;
  endfunction

  // delay(code) = table(code) * (1 + S * dVDD/VDD) * (1 + K_T * (T - T_ref))
  function automatic real path_delay_ps(bit rising, int code);
    real base_ps;
    real s;
    real k_t;
    base_ps = table_at(rising ? 0 : 1, code);
    s       = table_at(2, code);
    k_t     = table_at(3, code);
    return base_ps * (1.0 + s * (vdd_path_v / vdd_v - 1.0)) * (1.0 + k_t * (temp_c - temp_ref_c));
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
    vmid_ratio          = scalar("vmid_ratio");
    srx_offset_v        = scalar("srx_offset_v");
    srx_step_v          = scalar("srx_trim_step_v");
    regulator_settle_ps = scalar("regulator_settle_ps");
    trim_step_v         = scalar("slicer_trim_step_v");
    sample_offset_ps    = scalar("slicer_sample_offset_ps");
    aperture_ps         = scalar("slicer_aperture_ps");
    offset_sigma_v      = scalar("slicer_offset_sigma_v");
    noise_sigma_v       = scalar("noise_sigma_v");
    jitter_sigma_ps     = scalar("jitter_sigma_ps");

    assert (count("vref_ratio") == 64) else $fatal(1, "receiver_rnm: VREF table needs 64 codes");
    for (int code = 0; code < 64; code++) vref_ratio[code] = item("vref_ratio", code);
    for (int code = 1; code < 64; code++)
      assert (vref_ratio[code] > vref_ratio[code - 1])
        else $error("receiver_rnm: VREF not monotonic at code %0d", code);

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
    assert (regulator_settle_ps >= 0.0 && aperture_ps >= 0.0)
      else $fatal(1, "receiver_rnm: negative settling or aperture");

    if (!$value$plusargs("seed=%d", seed_value)) $fatal(1, "receiver_rnm: no +seed=N given");
    seed(seed_value);
    for (int k = 0; k < Slicers; k++) slicer_offset_v[k] = offset_sigma_v * gaussian();

    vdd_path_v   = vdd_rx;
    last_path_ps = 0.0;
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
    decisions    = 0;
    errors       = 0;
    for (int k = 0; k <= Slicers; k++) eye_threshold_v[k] = 0.0;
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

  always @(vref_code, vdd_rx) vref_v = vref_at(vref_code);

  // --------------------------------------------------------------------------
  // Strobe path
  // --------------------------------------------------------------------------

  // The regulator is a first-order lag from VDD to the path's supply.
  always @(strobe_far) begin
    real now_ps;
    real cross_ps;
    real path_ps;
    real overdrive_v;

    now_ps = $realtime;
    if (regulator_settle_ps > 0.0)
      vdd_path_v += (vdd_rx - vdd_path_v) * (1.0 - $exp(-(now_ps - last_path_ps) / regulator_settle_ps));
    else
      vdd_path_v = vdd_rx;
    last_path_ps = now_ps;

    overdrive_v = srx_threshold_v() - 0.5 * vdd_v;
    cross_ps    = strobe_far ? now_ps + overdrive_v / strobe_slew_v_per_ps
                             : now_ps - overdrive_v / strobe_slew_v_per_ps;
    path_ps     = path_delay_ps(strobe_far, delay_code);
    assert (path_ps > 0.0) else $error("receiver_rnm: path delay %f ps", path_ps);
    schedule_clock(strobe_far, cross_ps + path_ps);
  end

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
      eye_threshold_v[Slicers] = vref_v;
      eye_request = ~eye_request;
    end
  end

  always @(eye_done) eye_width_ui = (eye_close_ps[Slicers] - eye_open_ps[Slicers]) / UiPs;

endmodule
