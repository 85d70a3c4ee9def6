// ============================================================================
// hoarlo_ring.sv   Ring oscillator frequency and phase model
// ============================================================================

`timescale 1s / 1fs

// f(t) = freq_scale * (f_band(vmid) + gain_scale * (f_band(vctrl(t)) - f_band(vmid)))
// with f_band linear in vctrl between table rows, and each row
// (1 - drift_share) * main row + drift_share * drift row. The phase in cycles is the
// integral of f(t), exact where vctrl stays inside one table segment and by
// Simpson's rule on sub-steps of at most 1 ns elsewhere.

module hoarlo_ring (
  input  logic [4:0] band,
  input  logic       vco_en,
  input  logic       ready,
  output int         ticks,
  output real        tick_s
);

  localparam real VMID       = 1.25;
  // A span is at most one div4_clk period. Against a 20 ps step, which took
  // three quarters of the run time, this one moved no count and no phase
  // error of the step run by more than 3 fs.
  localparam real SUBSTEP_S  = 1.0e-9;
  localparam real MAX_WAIT_S = 5.0e-9;
  localparam real EDGE_CLOSE = 1.0e-5;   // cycles, 3 fs at 3.2 GHz
  localparam int  TICK       = 4;        // cycles a tick, one div4_clk period

  // hooks
  real  freq_scale  = 1.0;
  real  gain_scale  = 1.0;
  real  drift_share = 0.0;   // 0 at the main table's temperature, 1 at the drift table's
  real  freq_hz     = 0.0;

  real  phase       = 0.0;
  real  next_tick   = TICK;
  real  last_s      = 0.0;
  real  last_v      = 0.0;
  real  last_area   = 0.0;
  int   area_serial = -1;
  bit   running     = 1'b0;
  int   band_now    = 0;
  int   band_before = 0;
  real  change_s    = -1.0;
  int   failures    = 0;
  int   substep_spans = 0;
  event wake;
  int   timer         = 0;
  int   timer_request = 0;

  // present table segment, f = offset + slope * vctrl
  int   segment     = -1;
  real  seg_low;
  real  seg_high;
  real  seg_offset;
  real  seg_slope;

  initial begin
    ticks  = 0;
    tick_s = 0.0;
  end

  // --------------------------------------------------------------------------
  // Frequency
  // --------------------------------------------------------------------------
  function automatic real row_freq(input int code, input int k);
    return (1.0 - drift_share) * params.ring_freq[code][k] + drift_share * params.drift_freq[code][k];
  endfunction

  function automatic real row_slope(input int code, input int k);
    return (row_freq(code, k+1) - row_freq(code, k)) /
           (params.ring_vctrl[code][k+1] - params.ring_vctrl[code][k]);
  endfunction

  function automatic real table_freq(input int code, input real vctrl);
    int k = params.ring_segment(code, vctrl);
    return row_freq(code, k) + row_slope(code, k) * (vctrl - params.ring_vctrl[code][k]);
  endfunction

  function automatic real band_freq(input int code, input real vctrl);
    real centre;
    centre = table_freq(code, VMID);
    return freq_scale * (centre + gain_scale * (table_freq(code, vctrl) - centre));
  endfunction

  function automatic real settling(input real t);
    if (change_s < 0.0 || params.ring_settle_s <= 0.0) return 0.0;
    if (t >= change_s + params.ring_settle_s) return 0.0;
    return 1.0 - (t - change_s) / params.ring_settle_s;
  endfunction

  function automatic real freq_at(input real t);
    real vctrl;
    real share;
    real freq;
    vctrl = lpf.v_at(t);
    share = settling(t);
    freq  = band_freq(band_now, vctrl);
    if (share > 0.0) freq += share * (band_freq(band_before, vctrl) - freq);
    return (freq > 0.0) ? freq : 0.0;
  endfunction

  // segment of the present band that holds vctrl, scaled by the hooks
  task automatic select_segment(input real vctrl);
    int  k;
    int  last;
    real centre;
    real slope;
    k      = params.ring_segment(band_now, vctrl);
    last   = params.ring_points[band_now] - 2;
    centre = table_freq(band_now, VMID);
    slope  = row_slope(band_now, k);
    seg_low    = (k == 0) ? -1.0e9 : params.ring_vctrl[band_now][k];
    seg_high   = (k == last) ? 1.0e9 : params.ring_vctrl[band_now][k+1];
    seg_slope  = freq_scale * gain_scale * slope;
    seg_offset = freq_scale * ((1.0 - gain_scale) * centre +
                 gain_scale * (row_freq(band_now, k) - slope * params.ring_vctrl[band_now][k]));
    segment    = k;
  endtask

  // --------------------------------------------------------------------------
  // Phase integration
  // --------------------------------------------------------------------------
  function automatic real cycles_substep(input real t_from, input real t_to);
    int  steps;
    real step;
    real sum;
    real a;
    steps = int'($ceil((t_to - t_from) / SUBSTEP_S));
    if (steps < 1) steps = 1;
    step = (t_to - t_from) / steps;
    sum  = 0.0;
    for (int i = 0; i < steps; i++) begin
      a = t_from + i * step;
      sum += step / 6.0 * (freq_at(a) + 4.0 * freq_at(a + step / 2.0) + freq_at(a + step));
    end
    substep_spans++;
    return sum;
  endfunction

  // Exact while vctrl stays in one table segment, where the frequency is
  // linear in vctrl and its integral follows from the filter's closed form.
  task automatic advance(input real t);
    real t_from;
    real t_to;
    real v_to;
    real area_to;
    real v_low;
    real v_high;
    real turn;
    if (t <= last_s) return;
    if (area_serial != lpf.serial) begin
      // the filter restarted at last_s
      last_v    = lpf.v0;
      last_area = 0.0;
    end
    lpf.sample(t, v_to, area_to);
    if (running && settling(last_s) == 0.0) begin
      v_low  = (last_v < v_to) ? last_v : v_to;
      v_high = (last_v < v_to) ? v_to : last_v;
      turn   = (lpf.preset_on || lpf.current_a == 0.0) ? -1.0 : lpf.v_turn(last_s, t);
      if (turn >= 0.0) begin
        real v_turn;
        v_turn = lpf.v_at(turn);
        if (v_turn < v_low) v_low = v_turn;
        if (v_turn > v_high) v_high = v_turn;
      end
      if (segment < 0 || v_low < seg_low || v_high > seg_high) select_segment(v_low);
      if (v_high > seg_high || seg_offset + seg_slope * v_low <= 0.0 ||
          seg_offset + seg_slope * v_high <= 0.0) begin
        phase += cycles_substep(last_s, t);
      end
      else phase += seg_offset * (t - last_s) + seg_slope * (area_to - last_area);
      freq_hz = seg_offset + seg_slope * v_to;
      if (freq_hz < 0.0) freq_hz = 0.0;
    end
    else if (running) begin
      t_from = last_s;
      while (t_from < t) begin
        t_to = t;
        if (settling(t_from) > 0.0 && change_s + params.ring_settle_s < t)
          t_to = change_s + params.ring_settle_s;
        phase += cycles_substep(t_from, t_to);
        t_from = t_to;
      end
      freq_hz = freq_at(t);
    end
    else freq_hz = 0.0;
    last_s      = t;
    last_v      = v_to;
    last_area   = area_to;
    area_serial = lpf.serial;
  endtask

  // --------------------------------------------------------------------------
  // Controls
  // --------------------------------------------------------------------------
  task automatic controls;
    advance($realtime);
    if (vco_en === 1'b1 && $isunknown(band)) begin
      failures++;
      $error("hoarlo_ring: band code %b reaches the ring", band);
    end
    else if (!$isunknown(band) && band != band_now) begin
      band_before = band_now;
      band_now    = band;
      change_s    = $realtime;
      segment     = -1;
    end
    running = (vco_en === 1'b1) && (ready === 1'b1);
    if (running) begin
      select_segment(last_v);
      freq_hz = freq_at($realtime);
    end
    -> wake;
  endtask

  initial begin
    wait (params.loaded);
    controls();
  end

  always @(band or vco_en or ready) begin
    wait (params.loaded);
    controls();
  end

  always @(freq_scale or gain_scale or drift_share) begin
    advance($realtime);
    if (drift_share != 0.0 && !(params.drift_loaded && drift_share > 0.0 && drift_share <= 1.0)) begin
      failures++;
      $error("hoarlo_ring: drift_share %g without a drift table or outside 0 to 1", drift_share);
    end
    segment = -1;
    -> wake;
  end

  // --------------------------------------------------------------------------
  // Ticks, every fourth cycle
  // --------------------------------------------------------------------------
  // Each wake is aimed at the next tick. A crossing found a little late is
  // dated back along the present frequency, and tick_s carries that time so
  // the divider's delay is counted from the true edge.
  always begin
    real wait_s;
    wait (params.loaded);
    advance($realtime);
    if (running && freq_hz > 0.0 && next_tick - phase < EDGE_CLOSE) begin
      tick_s = $realtime - (phase - next_tick) / freq_hz;
      if (tick_s > $realtime) tick_s = $realtime;
      next_tick += TICK;
      ticks++;
    end
    wait_s = (running && freq_hz > 0.0) ? (next_tick - phase) / freq_hz : MAX_WAIT_S;
    if (wait_s > MAX_WAIT_S) wait_s = MAX_WAIT_S;
    if (wait_s < 1.0e-15) wait_s = 1.0e-15;
    timer_request++;
    timer <= #(wait_s) timer_request;
    @(timer or wake);
  end

endmodule
