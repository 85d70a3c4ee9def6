// ============================================================================
// hoarlo_model.sv   Real-number model of Hoarlo around its logic
// ============================================================================

`timescale 1s / 1fs

module hoarlo_model (
  input  logic        ref_in,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        lock,
  output logic        lor,
  output logic        clk_div4
);

  // Lock may stay high this many reference cycles after the phase error has
  // left the window 4 times in 8, for the lock-window flag and the logic's
  // own pipeline to act.
  localparam int LOCK_LATENCY_CYCLES = 3;

  // --------------------------------------------------------------------------
  // Nets between logic and analog blocks
  // --------------------------------------------------------------------------
  logic       ref_clk;
  logic       fb_clk;
  logic       div4_clk;
  logic       ready;
  logic       pfd_wide;
  logic [3:0] cnt_q;
  logic       pll_en;
  logic       vco_en;
  logic       drv_en;
  logic [4:0] band;
  logic [5:0] icp;
  logic [1:0] mod;
  logic       cp_en;
  logic       pfd_en;
  logic       guard_en;
  logic       preset_en;
  logic [1:0] psel;
  logic       cnt_en;
  logic       cnt_clr;
  logic       up;
  logic       dn;
  int         ring_ticks;
  real        ring_tick_s;
  real        vctrl;
  real        c1top;

  int         assert_failures;
  int         lock_failures = 0;

  // --------------------------------------------------------------------------
  // Logic
  // --------------------------------------------------------------------------
  hoarlo_ctrl ctrl (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .ready     (ready),
    .pfd_wide  (pfd_wide),
    .fb_clk    (fb_clk),
    .cnt_q     (cnt_q),
    .pll_en    (pll_en),
    .vco_en    (vco_en),
    .drv_en    (drv_en),
    .band      (band),
    .icp       (icp),
    .mod       (mod),
    .cp_en     (cp_en),
    .pfd_en    (pfd_en),
    .guard_en  (guard_en),
    .preset_en (preset_en),
    .psel      (psel),
    .cnt_en    (cnt_en),
    .cnt_clr   (cnt_clr),
    .lock      (lock),
    .lor       (lor)
  );

  // --------------------------------------------------------------------------
  // Analog blocks
  // --------------------------------------------------------------------------
  hoarlo_params params ();

  hoarlo_bias   bias   (.pll_en(pll_en), .ready(ready));

  hoarlo_refrx  refrx  (.ref_in(ref_in), .ref_clk(ref_clk));

  hoarlo_pfd    pfd    (.ref_clk(ref_clk), .fb_clk(fb_clk), .pfd_en(pfd_en),
                        .guard_en(guard_en), .up(up), .dn(dn), .pfd_wide(pfd_wide));

  hoarlo_cp     cp     (.up(up), .dn(dn), .cp_en(cp_en), .icp(icp),
                        .preset_en(preset_en), .psel(psel), .ready(ready));

  hoarlo_lpf    lpf    (.vctrl(vctrl), .c1top(c1top));

  hoarlo_ring   ring   (.band(band), .vco_en(vco_en), .ready(ready),
                        .ticks(ring_ticks), .tick_s(ring_tick_s));

  hoarlo_div4   div4   (.ticks(ring_ticks), .tick_s(ring_tick_s), .div4_clk(div4_clk));

  hoarlo_div58  div58  (.div4_clk(div4_clk), .mod(mod), .cnt_en(cnt_en), .cnt_clr(cnt_clr),
                        .fb_clk(fb_clk), .cnt_q(cnt_q));

  // output clock divided by 4, for speed
  assign clk_div4 = div4_clk & (drv_en === 1'b1);

  // --------------------------------------------------------------------------
  // Lock against the phase error
  // --------------------------------------------------------------------------
  logic [7:0] outside  = 8'd0;
  int         held     = 0;

  always @(pfd.phase_updates) begin
    outside = {outside[6:0], $abs(pfd.phase_error_s) > params.pfd_window_s};
    if (lock === 1'b1 && $countones(outside) >= 4) begin
      held++;
      if (held == LOCK_LATENCY_CYCLES + 1) begin
        lock_failures++;
        $error("hoarlo_model: lock high while the phase error left the window %0d times in 8",
               $countones(outside));
      end
    end
    else held = 0;
  end

  always_comb
    assert_failures = lock_failures + cp.failures + ring.failures + div58.failures;

endmodule
