// ============================================================================
// tb_model_check.sv   Known answers of the model's blocks
// ============================================================================

`timescale 1s / 1fs

module tb_model_check;

  localparam real VMID = 1.25;

  // --------------------------------------------------------------------------
  // Blocks, each driven on its own
  // --------------------------------------------------------------------------
  logic       ref_in    = 1'b1;
  logic       ref_clk;
  logic       pfd_ref   = 1'b0;
  logic       pfd_fb    = 1'b0;
  logic       pfd_en    = 1'b0;
  logic       guard_en  = 1'b0;
  logic       pfd_up;
  logic       pfd_dn;
  logic       pfd_wide;
  logic       up        = 1'b0;
  logic       dn        = 1'b0;
  logic       cp_en     = 1'b0;
  logic [5:0] icp       = 6'd0;
  logic       preset_en = 1'b0;
  logic [1:0] psel      = 2'b00;
  logic       ready     = 1'b1;
  logic [4:0] band      = 5'd6;
  logic       vco_en    = 1'b0;
  logic [1:0] mod       = 2'd0;
  logic       cnt_en    = 1'b0;
  logic       cnt_clr   = 1'b1;
  logic       div4_clk;
  logic       fb_clk;
  logic [3:0] cnt_q;
  int         ring_ticks;
  real        ring_tick_s;
  real        vctrl;
  real        c1top;

  hoarlo_params params ();

  hoarlo_refrx  refrx  (.ref_in(ref_in), .ref_clk(ref_clk));

  hoarlo_pfd    pfd    (.ref_clk(pfd_ref), .fb_clk(pfd_fb), .pfd_en(pfd_en), .guard_en(guard_en),
                        .up(pfd_up), .dn(pfd_dn), .pfd_wide(pfd_wide));

  hoarlo_cp     cp     (.up(up), .dn(dn), .cp_en(cp_en), .icp(icp), .preset_en(preset_en),
                        .psel(psel), .ready(ready));

  hoarlo_lpf    lpf    (.vctrl(vctrl), .c1top(c1top));

  hoarlo_ring   ring   (.band(band), .vco_en(vco_en), .ready(ready), .ticks(ring_ticks),
                        .tick_s(ring_tick_s));

  hoarlo_div4   div4   (.ticks(ring_ticks), .tick_s(ring_tick_s), .div4_clk(div4_clk));

  hoarlo_div58  div58  (.div4_clk(div4_clk), .mod(mod), .cnt_en(cnt_en), .cnt_clr(cnt_clr),
                        .fb_clk(fb_clk), .cnt_q(cnt_q));

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------
  int failures = 0;

  task automatic report(input string name, input string reason);
    if (reason == "") $display("check %s: pass", name);
    else begin
      $display("check %s: FAIL %s", name, reason);
      failures++;
    end
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  function automatic string compare(input string what, input real value, input real expected,
                                    input real tolerance);
    if (near(value, expected, tolerance)) return "";
    return $sformatf("%s %g, expected %g", what, value, expected);
  endfunction

  // total charge over Ct, the level both plates settle to
  function automatic real filter_level;
    return (params.lpf_c1 * lpf.u_at($realtime) + params.lpf_c2 * lpf.v_at($realtime)) /
           (params.lpf_c1 + params.lpf_c2);
  endfunction

  // --------------------------------------------------------------------------
  // Edge times
  // --------------------------------------------------------------------------
  real div4_rise [$];
  real div4_fall [$];
  real fb_rise   [$];
  real fb_fall   [$];
  real up_rise;
  real up_fall;
  real dn_rise;
  real dn_fall;
  real ref_clk_rise;

  always @(posedge div4_clk) div4_rise.push_back($realtime);
  always @(negedge div4_clk) div4_fall.push_back($realtime);
  always @(posedge fb_clk)   fb_rise.push_back($realtime);
  always @(negedge fb_clk)   fb_fall.push_back($realtime);
  always @(posedge pfd_up)   up_rise = $realtime;
  always @(negedge pfd_up)   up_fall = $realtime;
  always @(posedge pfd_dn)   dn_rise = $realtime;
  always @(negedge pfd_dn)   dn_fall = $realtime;
  always @(posedge ref_clk)  ref_clk_rise = $realtime;

  function automatic real div4_period(input int count);
    return (div4_rise[div4_rise.size() - 1] - div4_rise[div4_rise.size() - 1 - count]) / count;
  endfunction

  function automatic real fb_period(input int count);
    return (fb_rise[fb_rise.size() - 1] - fb_rise[fb_rise.size() - 1 - count]) / count;
  endfunction

  // frequency of a table row, exactly as the parameter file lists it
  function automatic real row_freq(input int code, input real vctrl_row);
    for (int k = 0; k < params.ring_points[code]; k++)
      if (near(params.ring_vctrl[code][k], vctrl_row, 1.0e-9)) return params.ring_freq[code][k];
    $fatal(1, "tb_model_check: band %0d has no row at %.3f V", code, vctrl_row);
  endfunction

  // --------------------------------------------------------------------------
  // Receiver
  // --------------------------------------------------------------------------
  task automatic check_receiver;
    real fall_s;
    #10.0e-9;
    ref_in = 1'b0;
    fall_s = $realtime;
    #5.0e-9;
    report("receiver_delay", compare("delay", ref_clk_rise - fall_s, params.refrx_delay_s, 1.0e-15));
  endtask

  // --------------------------------------------------------------------------
  // Pump and filter
  // --------------------------------------------------------------------------
  // Code 10 lies between the listed codes 8 and 16, code 25 between 16 and 32.
  task automatic check_pump;
    real expected;
    string reason = "";
    expected = params.icp_up[8] + (params.icp_up[16] - params.icp_up[8]) * 2.0 / 8.0;
    icp   = 6'd10;
    cp_en = 1'b1;
    up    = 1'b1;
    #1.0e-12;
    reason = compare("up current", cp.current_a, expected, 1.0e-12);
    up = 1'b0;
    dn = 1'b1;
    #1.0e-12;
    if (reason == "") reason = compare("dn current", cp.current_a, -expected, 1.0e-12);
    up = 1'b1;
    #1.0e-12;
    if (reason == "") reason = compare("current with up and dn", cp.current_a, 0.0, 1.0e-12);
    cp_en = 1'b0;
    #1.0e-12;
    if (reason == "") reason = compare("current with the pump off", cp.current_a, 0.0, 1.0e-12);
    up = 1'b0;
    dn = 1'b0;
    report("pump_current", reason);
  endtask

  // A constant current I for a time t moves the level by I*t/Ct, and the
  // drop over R settles to I*R*C1/Ct.
  task automatic check_filter;
    real current;
    real capacity;
    real level;
    string reason;
    capacity = params.lpf_c1 + params.lpf_c2;
    current  = params.icp_up[16] + (params.icp_up[32] - params.icp_up[16]) * 9.0 / 16.0;
    lpf.preload(1.0);
    icp   = 6'd25;
    cp_en = 1'b1;
    up    = 1'b1;
    #200.0e-9;
    level  = filter_level();
    reason = compare("level", level, 1.0 + current * 200.0e-9 / capacity, 1.0e-6);
    if (reason == "")
      reason = compare("vctrl - c1top", lpf.v_at($realtime) - lpf.u_at($realtime),
                       current * params.lpf_r * params.lpf_c1 / capacity, 2.0e-3);
    up = 1'b0;
    #200.0e-9;
    if (reason == "") reason = compare("level after the pulse", filter_level(), level, 1.0e-6);
    if (reason == "")
      reason = compare("vctrl - c1top after the pulse", lpf.v_at($realtime) - lpf.u_at($realtime),
                       0.0, 2.0e-3);
    cp_en = 1'b0;
    report("filter_charge", reason);
  endtask

  task automatic check_preset;
    real   taps [3] = '{VMID - 0.35, VMID + 0.35, VMID};
    logic [1:0] codes [3] = '{2'b01, 2'b10, 2'b00};
    string reason = "";
    preset_en = 1'b1;
    for (int i = 0; i < 3; i++) begin
      psel = codes[i];
      #1.0e-6;
      if (reason == "") reason = compare($sformatf("vctrl at psel %b", codes[i]), lpf.v_at($realtime),
                                         taps[i], 1.0e-4);
      if (reason == "") reason = compare($sformatf("c1top at psel %b", codes[i]), lpf.u_at($realtime),
                                         taps[i], 1.0e-4);
    end
    report("preset_taps", reason);
  endtask

  // --------------------------------------------------------------------------
  // Ring, divide-by-4 and divide-by-5 to 8
  // --------------------------------------------------------------------------
  // The preset holds vctrl on a table row, where the frequency is the row's.
  task automatic ring_frequency(input string name, input int code, input logic [1:0] tap,
                                input real vctrl_row, input real freq_scale, input real gain_scale);
    real expected;
    real centre;
    band = 5'(code);
    psel = tap;
    ring.freq_scale = freq_scale;
    ring.gain_scale = gain_scale;
    #1.0e-6;
    centre   = row_freq(code, VMID);
    expected = freq_scale * (centre + gain_scale * (row_freq(code, vctrl_row) - centre));
    report(name, compare("frequency", 4.0 / div4_period(64), expected, 1.0e-6 * expected));
  endtask

  function automatic real drift_row_freq(input int code, input real vctrl_row);
    for (int k = 0; k < params.drift_points[code]; k++)
      if (near(params.drift_vctrl[code][k], vctrl_row, 1.0e-9)) return params.drift_freq[code][k];
    $fatal(1, "tb_model_check: band %0d of the drift table has no row at %.3f V", code, vctrl_row);
  endfunction

  task automatic ring_drift(input string name, input int code, input logic [1:0] tap,
                            input real vctrl_row, input real share);
    real expected;
    if (!params.drift_loaded) begin
      report(name, "no drift table given (+drift_params=FILE)");
      return;
    end
    band = 5'(code);
    psel = tap;
    ring.freq_scale  = 1.0;
    ring.gain_scale  = 1.0;
    ring.drift_share = share;
    #1.0e-6;
    expected = (1.0 - share) * row_freq(code, vctrl_row) + share * drift_row_freq(code, vctrl_row);
    report(name, compare("frequency", 4.0 / div4_period(64), expected, 1.0e-6 * expected));
    ring.drift_share = 0.0;
  endtask

  task automatic check_ring;
    string reason;
    real   period;
    preset_en = 1'b1;
    psel      = 2'b00;
    vco_en    = 1'b1;
    ring_frequency("ring_band6_vmid", 6, 2'b00, VMID, 1.0, 1.0);
    ring_frequency("ring_band6_high_tap", 6, 2'b10, VMID + 0.35, 1.0, 1.0);
    ring_frequency("ring_freq_scale", 6, 2'b00, VMID, 0.9, 1.0);
    ring_frequency("ring_gain_scale", 6, 2'b10, VMID + 0.35, 1.0, 0.5);
    ring_drift("ring_drift_share", 6, 2'b10, VMID + 0.35, 0.3);
    ring_frequency("ring_band9_low_tap", 9, 2'b01, VMID - 0.35, 1.0, 1.0);

    period = div4_period(64);
    reason = compare("high time over the period",
                     (div4_fall[div4_fall.size() - 1] > div4_rise[div4_rise.size() - 1] ? div4_fall[div4_fall.size() - 1] - div4_rise[div4_rise.size() - 1]
                                                  : div4_fall[div4_fall.size() - 1] - div4_rise[div4_rise.size() - 2]) / period,
                     0.5, 1.0e-6);
    report("div4_duty", reason);
  endtask

  task automatic check_divider;
    real   period;
    real   high;
    string reason = "";
    for (int code = 0; code < 4; code++) begin
      mod = 2'(code);
      #200.0e-9;
      period = div4_period(40);
      high   = fb_fall[fb_fall.size() - 1] > fb_rise[fb_rise.size() - 1] ? fb_fall[fb_fall.size() - 1] - fb_rise[fb_rise.size() - 1] : fb_fall[fb_fall.size() - 1] - fb_rise[fb_rise.size() - 2];
      if (reason == "")
        reason = compare($sformatf("fb_clk period over div4_clk period at mod %0d", code),
                         fb_period(5) / period, 5.0 + code, 1.0e-6);
      if (reason == "")
        reason = compare($sformatf("fb_clk high time in div4_clk periods at mod %0d", code),
                         high / period, 3.0, 1.0e-6);
    end
    report("divide_5_to_8", reason);
  endtask

  // The gate opens a quarter period after a falling div4_clk edge and
  // stays open for 21 periods, so 21 gated edges wrap the 4-bit count.
  task automatic check_prescaler;
    real   period;
    string reason = "";
    period  = div4_period(40);
    cnt_clr = 1'b0;
    @(negedge div4_clk);
    #(0.25 * period);
    cnt_en = 1'b1;
    #(21.0 * period);
    cnt_en = 1'b0;
    #(4.0 * period);
    reason = compare("count", cnt_q, 21 % 16, 0.0);
    cnt_clr = 1'b1;
    #1.0e-12;
    if (reason == "") reason = compare("count after clear", cnt_q, 0.0, 0.0);
    report("prescaler_count", reason);
  endtask

  // --------------------------------------------------------------------------
  // Phase detector
  // --------------------------------------------------------------------------
  task automatic edges(input real ref_s, input real fb_s);
    fork
      begin #(ref_s); pfd_ref = 1'b1; #2.0e-9; pfd_ref = 1'b0; end
      begin #(fb_s);  pfd_fb  = 1'b1; #2.0e-9; pfd_fb  = 1'b0; end
    join
    #5.0e-9;
  endtask

  task automatic check_pfd;
    real   reset_s;
    string reason = "";
    reset_s = params.pfd_reset_s;
    pfd_en  = 1'b1;

    // reference 1 ns ahead: up for the lead and the reset pulse
    edges(1.0e-9, 2.0e-9);
    reason = compare("up width, reference ahead", up_fall - up_rise, 1.0e-9 + reset_s, 1.0e-15);
    if (reason == "") reason = compare("dn width, reference ahead", dn_fall - dn_rise, reset_s, 1.0e-15);
    if (reason == "") reason = compare("phase error", pfd.phase_error_s, -1.0e-9, 1.0e-15);
    if (reason == "" && pfd_wide !== 1'b1) reason = "pfd_wide low after a 1 ns error";
    report("pfd_reference_ahead", reason);

    // feedback 0.2 ns ahead, inside the lock window
    reason = "";
    edges(1.2e-9, 1.0e-9);
    reason = compare("dn width, feedback ahead", dn_fall - dn_rise, 0.2e-9 + reset_s, 1.0e-15);
    if (reason == "") reason = compare("up width, feedback ahead", up_fall - up_rise, reset_s, 1.0e-15);
    if (reason == "") reason = compare("phase error", pfd.phase_error_s, 0.2e-9, 1.0e-15);
    if (reason == "" && pfd_wide !== 1'b0) reason = "pfd_wide high after a 0.2 ns error";
    report("pfd_feedback_ahead", reason);

    // guard: a second fb_clk edge with dn still set clears dn at once, and
    // the next reference edge is ignored
    reason   = "";
    guard_en = 1'b1;
    #1.0e-9;
    pfd_fb = 1'b1;
    #2.0e-9;
    pfd_fb = 1'b0;
    #8.0e-9;
    pfd_fb = 1'b1;
    #1.0e-12;
    if (pfd_dn !== 1'b0 || pfd_up !== 1'b0) reason = "outputs set after the second fb_clk edge";
    else if (!near(dn_fall - dn_rise, 10.0e-9, 1.0e-15))
      reason = $sformatf("dn high for %g s, not one fb_clk period", dn_fall - dn_rise);
    #2.0e-9;
    pfd_fb = 1'b0;
    #7.0e-9;
    pfd_ref = 1'b1;
    #1.0e-12;
    if (reason == "" && pfd_up !== 1'b0) reason = "up set by the reference edge after the guard";
    #2.0e-9;
    pfd_ref  = 1'b0;
    guard_en = 1'b0;
    pfd_en   = 1'b0;
    report("pfd_guard", reason);
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    wait (params.loaded);
    check_receiver();
    check_pump();
    check_filter();
    check_preset();
    check_ring();
    check_divider();
    check_prescaler();
    check_pfd();
    $display("model_check.failures = %0d", failures);
    $finish;
  end

endmodule
