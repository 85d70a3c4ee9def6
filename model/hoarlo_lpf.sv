// ============================================================================
// hoarlo_lpf.sv   Loop filter state, exact between drive changes
// ============================================================================

`timescale 1s / 1fs

// Series R and C1 from vctrl to ground, C2 from vctrl to ground. For a
// constant pump current I from the segment start (t0, v0, u0), with
// d = vctrl - c1top, Ct = C1 + C2 and tau = R*C1*C2/Ct:
//   d(s)     = dinf + (d0 - dinf)*exp(-s/tau),   dinf = I*R*C1/Ct
//   vctrl(s) = (C2*v0 + C1*u0 + I*s + C1*d(s)) / Ct
//   c1top(s) = (C2*v0 + C1*u0 + I*s - C2*d(s)) / Ct
// While the preset drives, both plates settle to the tap with preset_tau_s.

module hoarlo_lpf (
  output real vctrl,
  output real c1top
);

  // segment
  int   serial    = 0;
  real  start_s   = 0.0;
  real  v0        = 0.0;
  real  u0        = 0.0;
  real  current_a = 0.0;
  bit   preset_on = 1'b0;
  real  tap_v     = 0.0;

  // constants of the segment
  real  tau_s     = 1.0;
  real  share_c1  = 0.0;     // C1 / Ct
  real  share_c2  = 0.0;     // C2 / Ct
  real  charge_v  = 0.0;     // (C2*v0 + C1*u0) / Ct
  real  slew      = 0.0;     // I / Ct
  real  d_final   = 0.0;
  real  d_start   = 0.0;     // d0 - dinf

  initial begin
    vctrl = 0.0;
    c1top = 0.0;
  end

  // --------------------------------------------------------------------------
  // Closed forms, s measured from the segment start
  // --------------------------------------------------------------------------
  function automatic real v_at(input real t);
    real s;
    s = t - start_s;
    if (preset_on) return tap_v + (v0 - tap_v) * $exp(-s / tau_s);
    return charge_v + slew * s + share_c1 * (d_final + d_start * $exp(-s / tau_s));
  endfunction

  function automatic real u_at(input real t);
    real s;
    s = t - start_s;
    if (preset_on) return tap_v + (u0 - tap_v) * $exp(-s / tau_s);
    return charge_v + slew * s - share_c2 * (d_final + d_start * $exp(-s / tau_s));
  endfunction

  // vctrl, c1top and the integral of vctrl from the segment start to t, and
  // the outputs updated to t
  task automatic sample(input real t, output real v, output real area);
    real s;
    real decay;
    s     = t - start_s;
    decay = $exp(-s / tau_s);
    if (preset_on) begin
      v     = tap_v + (v0 - tap_v) * decay;
      area  = tap_v * s + (v0 - tap_v) * tau_s * (1.0 - decay);
      c1top = tap_v + (u0 - tap_v) * decay;
    end
    else begin
      v     = charge_v + slew * s + share_c1 * (d_final + d_start * decay);
      area  = charge_v * s + slew * s * s / 2.0 +
              share_c1 * (d_final * s + d_start * tau_s * (1.0 - decay));
      c1top = charge_v + slew * s - share_c2 * (d_final + d_start * decay);
    end
    vctrl = v;
  endtask

  // Time of the one turning point of vctrl in (t_from, t_to), or -1. The
  // slope is slew - share_c1*d_start/tau*exp(-s/tau), monotonic in s.
  function automatic real v_turn(input real t_from, input real t_to);
    real ratio;
    real s;
    if (preset_on || d_start == 0.0) return -1.0;
    ratio = slew * tau_s / (share_c1 * d_start);
    if (ratio <= 0.0 || ratio >= 1.0) return -1.0;
    s = -tau_s * $ln(ratio);
    if (start_s + s <= t_from || start_s + s >= t_to) return -1.0;
    return start_s + s;
  endfunction

  // --------------------------------------------------------------------------
  // Segment changes
  // --------------------------------------------------------------------------
  // The ring integrates its phase up to now under the old segment first.
  task automatic restart(input real current, input bit preset, input real tap,
                         input real v_now, input real u_now);
    real capacity;
    capacity  = params.lpf_c1 + params.lpf_c2;
    start_s   = $realtime;
    v0        = v_now;
    u0        = u_now;
    current_a = current;
    preset_on = preset;
    tap_v     = tap;
    share_c1  = params.lpf_c1 / capacity;
    share_c2  = params.lpf_c2 / capacity;
    charge_v  = share_c2 * v0 + share_c1 * u0;
    slew      = current / capacity;
    d_final   = current * params.lpf_r * share_c1;
    d_start   = v0 - u0 - d_final;
    tau_s     = preset ? params.preset_tau_s : params.lpf_r * params.lpf_c2 * share_c1;
    serial++;
    vctrl     = v0;
    c1top     = u0;
  endtask

  task automatic set_drive(input real current, input bit preset, input real tap);
    ring.advance($realtime);
    restart(current, preset, tap, v_at($realtime), u_at($realtime));
  endtask

  // charge placed on vctrl at once (dead zone hook of the pump)
  task automatic add_charge(input real charge);
    ring.advance($realtime);
    restart(current_a, preset_on, tap_v, v_at($realtime) + charge / params.lpf_c2, u_at($realtime));
  endtask

  // test hook, both plates to one voltage
  task automatic preload(input real volts);
    ring.advance($realtime);
    restart(current_a, preset_on, tap_v, volts, volts);
  endtask

endmodule
