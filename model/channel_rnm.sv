// ============================================================================
// channel_rnm.sv           Interposer lines by pulse response superposition
// ============================================================================

`timescale 1ps/1fs

module channel_rnm
  import rnm_pkg::*;
#(
  parameter int Pins       = 8,
  parameter int Lines      = 9,
  parameter int Thresholds = 17
) (
  input  longint           newest_ui,
  input  real              origin_ps,
  input  logic [Lines-1:0] wire_bits [HistoryUi],
  input  real              shared_shift_v [HistoryUi][Lines],

  input  logic             sample_even,
  input  logic             sample_odd,
  output real              sampled_even_v [Pins],
  output real              sampled_odd_v [Pins],
  output logic             sampled_even_done,
  output logic             sampled_odd_done,

  output logic             strobe_far,
  output real              strobe_slew_v_per_ps,

  input  real              eye_threshold_v [Thresholds],
  input  logic             eye_request,
  output real              eye_open_ps [Thresholds],
  output real              eye_close_ps [Thresholds],
  output logic             eye_done
);

  localparam int  EyeSpanUi   = 4;         // boundary to the far end of the latest eye
  localparam int  EyePoints   = 3125;      // 1 ps over EyeSpanUi
  localparam real EyeStepPs   = 1.0;
  localparam int  MemoryLimit   = 15;      // longest response, UI
  localparam int  ResponseLimit = 4096;    // samples of a response
  localparam real EyeShiftStepV = 2e-3;    // store drift that rebuilds the eye
  localparam int  EyeCheckUi    = 128;

  // --------------------------------------------------------------------------
  // Pulse responses at the corner
  // --------------------------------------------------------------------------

  // Each response is the far-pad change after a near-end bit boundary, in V,
  // sampled every step_ps: the victim's own edges with the aggressors quiet,
  // and one aggressor's edge seen on a quiet victim.
  real step_ps;
  real rise_self_v  [ResponseLimit];
  real fall_self_v  [ResponseLimit];
  real rise_cross_v [ResponseLimit];
  real fall_cross_v [ResponseLimit];
  real rise_after_fall_v [ResponseLimit];   // added by an edge one UI after the opposite edge
  real fall_after_rise_v [ResponseLimit];
  real share_v [ResponseLimit];             // far pad per volt of shared pad level
  int  response_length;
  real far_low_v;
  real far_high_v;
  int  memory_ui;

  real strobe_rise_ps;        // boundary to far-pad mid-rail crossing, rising
  real strobe_fall_ps;        // the same, falling
  real strobe_rise_slew;      // far-pad slope at the crossing, V/ps
  real strobe_fall_slew;

  real eye_high_least_v [EyePoints];    // lowest 1 of the reference pattern
  real eye_low_most_v [EyePoints];     // highest 0 of the reference pattern
  bit  eye_bits [PrbsPeriod];
  real eye_shift_v;                     // shared level's shift that the eye was built with

  // Sample and fraction of a delay into the responses, held at the last one
  function automatic void locate(real tau_ps, output int index, output real fraction);
    real position;
    position = tau_ps / step_ps;
    index    = int'($floor(position));
    if (index >= response_length - 1) begin
      index    = response_length - 2;
      fraction = 1.0;
    end else fraction = position - index;
  endfunction

  // Linear between samples
  function automatic real response(bit coupled, bit rising, real tau_ps);
    int  index;
    real fraction;
    if (tau_ps <= 0.0) return 0.0;
    locate(tau_ps, index, fraction);
    case ({coupled, rising})
      2'b01:   return rise_self_v[index]  + (rise_self_v[index + 1]  - rise_self_v[index])  * fraction;
      2'b00:   return fall_self_v[index]  + (fall_self_v[index + 1]  - fall_self_v[index])  * fraction;
      2'b11:   return rise_cross_v[index] + (rise_cross_v[index + 1] - rise_cross_v[index]) * fraction;
      default: return fall_cross_v[index] + (fall_cross_v[index + 1] - fall_cross_v[index]) * fraction;
    endcase
  endfunction

  // The same for the pair term of an edge that follows the opposite edge
  // by one UI
  function automatic real pair_response(bit rising, real tau_ps);
    int  index;
    real fraction;
    if (tau_ps <= 0.0) return 0.0;
    locate(tau_ps, index, fraction);
    if (rising)
      return rise_after_fall_v[index] + (rise_after_fall_v[index + 1] - rise_after_fall_v[index]) * fraction;
    return fall_after_rise_v[index] + (fall_after_rise_v[index + 1] - fall_after_rise_v[index]) * fraction;
  endfunction

  function automatic real share_response(real tau_ps);
    int  index;
    real fraction;
    if (tau_ps <= 0.0) return 0.0;
    locate(tau_ps, index, fraction);
    return share_v[index] + (share_v[index + 1] - share_v[index]) * fraction;
  endfunction

  function automatic real_queue response_table(string name);
    if (count(name) != response_length || response_length > ResponseLimit)
      $fatal(1, "channel_rnm: %s holds %0d samples, not %0d", name, count(name), response_length);
    return table_values[name];
  endfunction

  // --------------------------------------------------------------------------
  // Far-pad voltage
  // --------------------------------------------------------------------------

  // Bit 0 of each history is the newest, launched tau_ps ago; bit i was
  // launched i UI earlier. The aggressors carry the victim's own stream
  // shifted by ShiftLeft and ShiftRight bits, as on the bench. A victim edge
  // one UI after the opposite edge adds its pair term, because the driver's
  // window leaves the pad to the line while the first edge still settles.
  // A victim edge whose store has drifted adds its shared level's shift
  // through the share response.
  function automatic real far_voltage(logic [MemoryLimit:0] victim, logic [MemoryLimit:0] left,
                                      logic [MemoryLimit:0] right, const ref real shift [MemoryLimit+1],
                                      real tau_ps);
    real v;
    v = victim[memory_ui] ? far_high_v : far_low_v;
    for (int i = 0; i < memory_ui; i++) begin
      if (victim[i] != victim[i + 1])
        v += response(1'b0, victim[i], tau_ps + i * UiPs) + shift[i] * share_response(tau_ps + i * UiPs);
      if (victim[i] != victim[i + 1] && victim[i + 1] != victim[i + 2])
        v += pair_response(victim[i], tau_ps + i * UiPs);
      if (left[i] != left[i + 1])     v += response(1'b1, left[i], tau_ps + i * UiPs);
      if (right[i] != right[i + 1])   v += response(1'b1, right[i], tau_ps + i * UiPs);
    end
    return v;
  endfunction

  function automatic logic line_bit(int line, longint u);
    if (u < 0 || u > newest_ui || u <= newest_ui - HistoryUi) return 1'b0;
    return wire_bits[int'(u % HistoryUi)][line];
  endfunction

  function automatic real line_shift(int line, longint u);
    if (u < 0 || u > newest_ui || u <= newest_ui - HistoryUi) return 0.0;
    return shared_shift_v[int'(u % HistoryUi)][line];
  endfunction

  function automatic real live_voltage(int pin, real time_ps);
    logic [MemoryLimit:0] victim;
    logic [MemoryLimit:0] left;
    logic [MemoryLimit:0] right;
    real    shift [MemoryLimit+1];
    longint newest;
    real    tau_ps;

    if (origin_ps < 0.0 || time_ps < origin_ps) return far_low_v;
    newest = longint'($floor((time_ps - origin_ps) / UiPs));
    if (newest > newest_ui) newest = newest_ui;
    tau_ps = time_ps - origin_ps - newest * UiPs;
    victim = '0;
    left   = '0;
    right  = '0;
    for (int i = 0; i <= MemoryLimit; i++) shift[i] = 0.0;
    for (int i = 0; i <= memory_ui + 1; i++) begin
      victim[i] = line_bit(pin, newest - i);
      left[i]   = line_bit(pin, newest - i - ShiftLeft);
      right[i]  = line_bit(pin, newest - i - ShiftRight);
      if (i <= MemoryLimit) shift[i] = line_shift(pin, newest - i);
    end
    return far_voltage(victim, left, right, shift, tau_ps);
  endfunction

  // --------------------------------------------------------------------------
  // Set-up and superposition check
  // --------------------------------------------------------------------------

  initial begin
    real even_error_v;
    real odd_error_v;
    real swing_v;
    real even_v [$];
    real odd_v [$];
    real samples [$];

    step_ps         = scalar("channel_step_ps");
    response_length = count("channel_rise_self_v");
    samples = response_table("channel_rise_self_v");
    foreach (samples[i]) rise_self_v[i] = samples[i];
    samples = response_table("channel_fall_self_v");
    foreach (samples[i]) fall_self_v[i] = samples[i];
    samples = response_table("channel_rise_cross_v");
    foreach (samples[i]) rise_cross_v[i] = samples[i];
    samples = response_table("channel_fall_cross_v");
    foreach (samples[i]) fall_cross_v[i] = samples[i];
    samples = response_table("channel_rise_after_fall_v");
    foreach (samples[i]) rise_after_fall_v[i] = samples[i];
    samples = response_table("channel_fall_after_rise_v");
    foreach (samples[i]) fall_after_rise_v[i] = samples[i];
    samples = response_table("channel_share_v");
    foreach (samples[i]) share_v[i] = samples[i];
    far_low_v        = scalar("channel_far_low_v");
    far_high_v       = scalar("channel_far_high_v");
    strobe_rise_ps   = scalar("strobe_far_rise_ps");
    strobe_fall_ps   = scalar("strobe_far_fall_ps");
    strobe_rise_slew = scalar("strobe_far_rise_slew_v_per_ps");
    strobe_fall_slew = scalar("strobe_far_fall_slew_v_per_ps");
    memory_ui        = int'($ceil(response_length * step_ps / UiPs));
    swing_v          = far_high_v - far_low_v;

    assert (memory_ui + 1 <= MemoryLimit)
      else $fatal(1, "channel_rnm: responses of %0d UI exceed %0d UI", memory_ui, MemoryLimit);
    assert (swing_v > 0.0 && strobe_rise_slew > 0.0 && strobe_fall_slew > 0.0)
      else $fatal(1, "channel_rnm: swing %f V or strobe slopes not positive", swing_v);

    // A pair term larger than the swing is no correction to two steps
    for (int i = 0; i < response_length; i++)
      assert (magnitude(rise_after_fall_v[i]) < swing_v && magnitude(fall_after_rise_v[i]) < swing_v)
        else $fatal(1, "channel_rnm: pair term %f or %f V at sample %0d exceeds the swing",
                    rise_after_fall_v[i], fall_after_rise_v[i], i);

    // Even and odd mode must follow from the quiet response and the
    // crosstalk of the two aggressors, or superposition does not hold.
    even_error_v = 0.0;
    odd_error_v  = 0.0;
    even_v = response_table("channel_rise_even_v");
    odd_v  = response_table("channel_rise_odd_v");
    for (int i = 0; i < response_length; i++) begin
      even_error_v = larger(even_error_v, magnitude(even_v[i] - rise_self_v[i] - 2.0 * rise_cross_v[i]));
      odd_error_v  = larger(odd_error_v,  magnitude(odd_v[i]  - rise_self_v[i] - 2.0 * fall_cross_v[i]));
    end
    even_v = response_table("channel_fall_even_v");
    odd_v  = response_table("channel_fall_odd_v");
    for (int i = 0; i < response_length; i++) begin
      even_error_v = larger(even_error_v, magnitude(even_v[i] - fall_self_v[i] - 2.0 * fall_cross_v[i]));
      odd_error_v  = larger(odd_error_v,  magnitude(odd_v[i]  - fall_self_v[i] - 2.0 * rise_cross_v[i]));
    end
    assert (even_error_v < 0.05 * swing_v && odd_error_v < 0.05 * swing_v)
      else $error("channel_rnm: even %f V, odd %f V from superposition", even_error_v, odd_error_v);
    $display("channel_rnm: superposition error even %.4f V odd %.4f V, memory %0d UI",
             even_error_v, odd_error_v, memory_ui);

    build_eye_wave(0.0);
    strobe_far        = 1'b0;
    sampled_even_done = 1'b0;
    sampled_odd_done  = 1'b0;
    eye_done          = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Eye of the reference pattern
  // --------------------------------------------------------------------------

  // The reference pattern's edges all carry the slice's present mean shift.
  function automatic void build_eye_wave(real shift_v);
    logic [MemoryLimit:0] victim;
    logic [MemoryLimit:0] left;
    logic [MemoryLimit:0] right;
    real shift [MemoryLimit+1];
    int  newest;
    real tau_ps;
    real v;

    eye_shift_v = shift_v;
    for (int i = 0; i <= MemoryLimit; i++) shift[i] = shift_v;
    for (int u = 0; u < PrbsPeriod; u++) eye_bits[u] = prbs7_bit(u);
    for (int g = 0; g < EyePoints; g++) begin
      eye_high_least_v[g] = 1.0e9;
      eye_low_most_v[g]   = -1.0e9;
    end
    for (int u = 0; u < PrbsPeriod; u++) begin
      for (int g = 0; g < EyePoints; g++) begin
        tau_ps = g * EyeStepPs;
        newest = u;
        while (tau_ps >= UiPs) begin
          newest = newest + 1;
          tau_ps = tau_ps - UiPs;
        end
        victim = '0;
        left   = '0;
        right  = '0;
        for (int i = 0; i <= memory_ui + 1; i++) begin
          victim[i] = eye_bits[(newest - i + 8 * PrbsPeriod) % PrbsPeriod];
          left[i]   = eye_bits[(newest - i - ShiftLeft + 8 * PrbsPeriod) % PrbsPeriod];
          right[i]  = eye_bits[(newest - i - ShiftRight + 8 * PrbsPeriod) % PrbsPeriod];
        end
        v = far_voltage(victim, left, right, shift, tau_ps);
        if (eye_bits[u]) eye_high_least_v[g] = smaller(eye_high_least_v[g], v);
        else             eye_low_most_v[g]   = larger(eye_low_most_v[g], v);
      end
    end
  endfunction

  // Longest run of offsets after the boundary at which every bit of the
  // pattern lands on its own side of the threshold
  function automatic void eye_at(real threshold_v, output real open_ps, output real close_ps);
    int best_length;
    int best_start;
    int start;
    bit passing;

    best_length = 0;
    best_start  = 0;
    start       = -1;
    for (int g = 0; g <= EyePoints; g++) begin
      passing = g < EyePoints && eye_low_most_v[g] < threshold_v && eye_high_least_v[g] > threshold_v;
      if (passing && start < 0) start = g;
      if (!passing && start >= 0) begin
        if (g - start > best_length) begin
          best_length = g - start;
          best_start  = start;
        end
        start = -1;
      end
    end
    assert (best_length == 0 || (best_start > 0 && best_start + best_length < EyePoints))
      else $error("channel_rnm: the eye at %f V touches the end of its search span", threshold_v);
    open_ps  = best_start * EyeStepPs;
    close_ps = (best_start + best_length) * EyeStepPs;
  endfunction

  always @(eye_request) begin
    for (int k = 0; k < Thresholds; k++) eye_at(eye_threshold_v[k], eye_open_ps[k], eye_close_ps[k]);
    eye_done = ~eye_done;
  end

  // Mean shift of the data lines' recycled edges over the last EyeCheckUi
  function automatic real mean_shift();
    real    total;
    int     edges;
    total = 0.0;
    edges = 0;
    for (longint u = newest_ui - EyeCheckUi + 1; u <= newest_ui; u++)
      for (int pin = 0; pin < Pins; pin++)
        if (line_bit(pin, u) != line_bit(pin, u - 1)) begin
          total += line_shift(pin, u);
          edges += 1;
        end
    return edges > 0 ? total / edges : eye_shift_v;
  endfunction

  longint eye_checked_ui = 0;

  always @(newest_ui) begin
    real shift_v;
    if (newest_ui >= eye_checked_ui + EyeCheckUi) begin
      eye_checked_ui = newest_ui;
      shift_v = mean_shift();
      if (magnitude(shift_v - eye_shift_v) > EyeShiftStepV) begin
        build_eye_wave(shift_v);
        for (int k = 0; k < Thresholds; k++) eye_at(eye_threshold_v[k], eye_open_ps[k], eye_close_ps[k]);
        eye_done = ~eye_done;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Slicer samples
  // --------------------------------------------------------------------------

  always @(sample_even) begin
    for (int pin = 0; pin < Pins; pin++) sampled_even_v[pin] = live_voltage(pin, $realtime);
    sampled_even_done = ~sampled_even_done;
  end

  always @(sample_odd) begin
    for (int pin = 0; pin < Pins; pin++) sampled_odd_v[pin] = live_voltage(pin, $realtime);
    sampled_odd_done = ~sampled_odd_done;
  end

  // --------------------------------------------------------------------------
  // Strobe at the far pad
  // --------------------------------------------------------------------------

  // The strobe line is uncoupled, so each of its edges is placed at its own
  // measured crossing after the boundary that launched it.
  longint strobe_seen_ui = -1;

  always @(newest_ui) begin
    for (longint u = strobe_seen_ui + 1; u <= newest_ui; u++) begin
      if (line_bit(Pins, u) != line_bit(Pins, u - 1))
        schedule_strobe(line_bit(Pins, u), origin_ps + u * UiPs);
    end
    strobe_seen_ui = newest_ui;
  end

  task automatic schedule_strobe(bit rising, real boundary_ps);
    real when_ps;
    when_ps = boundary_ps + (rising ? strobe_rise_ps : strobe_fall_ps);
    fork
      begin
        #(when_ps - $realtime);
        strobe_slew_v_per_ps = rising ? strobe_rise_slew : strobe_fall_slew;
        strobe_far           = rising;
      end
    join_none
  endtask

endmodule
