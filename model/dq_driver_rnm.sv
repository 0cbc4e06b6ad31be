// ============================================================================
// dq_driver_rnm.sv         Recycling driver, store charge and energy
// ============================================================================

`timescale 1ps/1fs

module dq_driver_rnm
  import rnm_pkg::*;
#(
  parameter int Lines = 9
) (
  input  logic                  clk_ser,
  input  logic [Lines-1:0][3:0] line_d,
  input  logic                  oe,
  input  logic                  rec,
  input  logic [2:0]            pw_code,
  input  logic                  pw_settled,

  output longint                newest_ui,
  output real                   origin_ps,
  output logic [Lines-1:0]      wire_bits [HistoryUi],
  output real                   shared_shift_v [HistoryUi][Lines],
  output real                   store_v [Lines],
  output real                   energy_j,
  output longint                rising_edges
);

  // --------------------------------------------------------------------------
  // Parameters from the block benches
  // --------------------------------------------------------------------------

  real vdd_tx_v;              // transmitting die's supply, V
  real load_cap_f;            // C_IO, pad, line and far pad, F
  real store_cap_f;           // C_S, F; read only where charge is shared
  real rise_efficiency;       // share of the pad-to-store gap closed in the window, rising
  real fall_efficiency;       // the same, falling
  real share_limit;           // C_S / (C_S + C_IO), where pad and store meet
  real share_store_v;         // store before the channel's measured edges, V
  real latency_ps;            // capturing CK0 edge to its group's first boundary, ps
  int  channel_pw_code;       // PW code at which the channel was measured

  initial begin
    vdd_tx_v         = scalar("vdd_v");
    load_cap_f       = scalar("driver_load_cap_f");
    rise_efficiency  = scalar("driver_share_efficiency");
    fall_efficiency  = scalar("driver_share_efficiency_fall");
    share_store_v    = scalar("channel_share_store_v");
    latency_ps       = scalar("serialiser_latency_ps");
    channel_pw_code  = int'(scalar("channel_pw_code"));
    assert (channel_pw_code >= 0 && channel_pw_code <= 7)
      else $fatal(1, "dq_driver_rnm: channel PW code %0d", channel_pw_code);

    // Where the switch shares no charge at this PW code, C_S is not seen and
    // the store keeps its mean.
    store_cap_f = (rise_efficiency > 0.0 || fall_efficiency > 0.0) ? scalar("driver_store_cap_f") : 0.0;
    assert (load_cap_f > 0.0 && (store_cap_f == 0.0 || store_cap_f > load_cap_f))
      else $fatal(1, "dq_driver_rnm: C_IO %e and C_S %e implausible", load_cap_f, store_cap_f);

    // Sharing stops where pad and store meet, so neither edge can close more
    // than C_S / (C_S + C_IO) of the gap.
    share_limit = store_cap_f / (store_cap_f + load_cap_f);
    assert (rise_efficiency >= 0.0 && rise_efficiency <= share_limit &&
            fall_efficiency >= 0.0 && fall_efficiency <= share_limit)
      else $fatal(1, "dq_driver_rnm: sharing efficiency %f rising, %f falling beyond the limit %f",
                  rise_efficiency, fall_efficiency, share_limit);

    for (int line = 0; line < Lines; line++) store_v[line] = scalar("driver_store_mean_v");
    for (int u = 0; u < HistoryUi; u++) begin
      wire_bits[u] = '0;
      for (int line = 0; line < Lines; line++) shared_shift_v[u][line] = 0.0;
    end
    newest_ui    = -1;
    origin_ps    = -1.0;
    energy_j     = 0.0;
    rising_edges = 0;
  end

  // --------------------------------------------------------------------------
  // One transition
  // --------------------------------------------------------------------------

  // Returns how far the shared pad level lies from the one that the channel
  // was measured with, because the store drifts with the data.
  function automatic real transition(int line, bit rising, bit recycle);
    real pad_before_v;        // settled pad before the edge, V
    real pad_shared_v;        // pad at the end of the window, V
    real store_before_v;      // store before the edge, V
    real efficiency;
    real charge_c;            // charge moved from the store into the pad, C

    pad_before_v   = rising ? 0.0 : vdd_tx_v;
    store_before_v = store_v[line];
    efficiency     = recycle ? (rising ? rise_efficiency : fall_efficiency) : 0.0;
    pad_shared_v   = pad_before_v + efficiency * (store_before_v - pad_before_v);
    charge_c       = load_cap_f * (pad_shared_v - pad_before_v);
    store_v[line]  = (charge_c == 0.0) ? store_before_v : store_before_v - charge_c / store_cap_f;

    assert (magnitude(store_cap_f * (store_v[line] - store_before_v) + charge_c) < 1e-18)
      else $error("dq_driver_rnm: charge not conserved on line %0d", line);
    assert (efficiency == 0.0 ||
            (rising ? pad_shared_v <= store_v[line] + 1e-9 : pad_shared_v >= store_v[line] - 1e-9))
      else $error("dq_driver_rnm: pad at %f V passes the store at %f V on line %0d",
                  pad_shared_v, store_v[line], line);
    assert (store_v[line] >= 0.0 && store_v[line] <= vdd_tx_v)
      else $error("dq_driver_rnm: store at %f V outside the rails", store_v[line]);

    if (rising) begin
      energy_j     += load_cap_f * vdd_tx_v * (vdd_tx_v - pad_shared_v);
      rising_edges += 1;
    end
    return efficiency * (store_before_v - share_store_v);
  endfunction

  // --------------------------------------------------------------------------
  // Serialised groups
  // --------------------------------------------------------------------------

  // The bits of a group are placed in the history as soon as they are
  // captured, ahead of their boundaries, and the channel only reads a bit
  // once its boundary has passed.
  always @(posedge clk_ser) begin
    longint u;
    logic [Lines-1:0] previous;
    logic [Lines-1:0] present;
    bit recycle;

    if (origin_ps < 0.0) origin_ps = $realtime + latency_ps;
    u = longint'(($realtime + latency_ps - origin_ps) / UiPs + 0.5);
    assert (u == newest_ui + 1 || newest_ui < 0)
      else $error("dq_driver_rnm: group lands at UI %0d after UI %0d", u, newest_ui);

    // The channel's responses hold for one PW code only. The text of this
    // message is read by the model flow, which measures the channel again.
    if (rec && pw_settled && pw_code != 3'(channel_pw_code))
      $fatal(1, "dq_driver_rnm: PW code %0d in use with REC high, channel measured at PW code %0d",
             pw_code, channel_pw_code);

    for (int k = 0; k < 4; k++) begin
      previous = (u + k == 0) ? '0 : wire_bits[(u + k - 1) % HistoryUi];
      for (int line = 0; line < Lines; line++) begin
        present[line] = oe ? line_d[line][k] : previous[line];
        shared_shift_v[(u + k) % HistoryUi][line] = 0.0;
        // The strobe's line (the last) has REC and PW tied low in the slice.
        recycle = rec && line != Lines - 1;
        if (present[line] != previous[line])
          shared_shift_v[(u + k) % HistoryUi][line] = transition(line, present[line], recycle);
      end
      wire_bits[(u + k) % HistoryUi] = present;
    end
    newest_ui = u + 3;
  end

endmodule
