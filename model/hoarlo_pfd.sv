// ============================================================================
// hoarlo_pfd.sv   Tristate phase detector, lock window and guard
// ============================================================================

`timescale 1s / 1fs

module hoarlo_pfd (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic pfd_en,
  input  logic guard_en,
  output logic up,
  output logic dn,
  output logic pfd_wide
);

  // Settles pfd_wide just after the later edge, as the sampling flip-flop does.
  localparam real WIDE_DELAY_S = 1.0e-10;

  real    up_time        = 0.0;
  real    dn_time        = 0.0;
  logic   guard          = 1'b0;
  logic   in_reset       = 1'b0;
  int     reset_serial   = 0;

  // phase error, paired edge to edge whatever the enables
  real    phase_error_s  = 0.0;
  real    phase_ref_s    = 0.0;
  int     phase_updates  = 0;
  real    last_ref_s     = -1.0;
  real    last_fb_s      = -1.0;
  real    ref_period_s   = 1.0e-8;
  bit     ref_paired     = 1'b1;
  bit     fb_paired      = 1'b1;

  initial begin
    up       = 1'b0;
    dn       = 1'b0;
    pfd_wide = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Detector
  // --------------------------------------------------------------------------
  task automatic both_high;
    int serial;
    pfd_wide <= #(WIDE_DELAY_S) ($abs(up_time - dn_time) > params.pfd_window_s);
    in_reset = 1'b1;
    reset_serial++;
    serial = reset_serial;
    #(params.pfd_reset_s);
    if (serial == reset_serial) begin
      up       = 1'b0;
      dn       = 1'b0;
      in_reset = 1'b0;
    end
  endtask

  always @(posedge ref_clk) begin
    if (!pfd_en) ;
    else if (guard) guard = 1'b0;
    else if (!in_reset && !up) begin
      up      = 1'b1;
      up_time = $realtime;
      if (dn) both_high();
    end
  end

  always @(posedge fb_clk) begin
    if (!pfd_en) ;
    else if (guard_en && dn && !in_reset) begin
      // missing reference: hold both in reset until the next ref_clk edge
      guard = 1'b1;
      up    = 1'b0;
      dn    = 1'b0;
    end
    else if (!guard && !in_reset && !dn) begin
      dn      = 1'b1;
      dn_time = $realtime;
      if (up) both_high();
    end
  end

  always @(pfd_en or guard_en) begin
    if (!pfd_en) begin
      reset_serial++;
      up       = 1'b0;
      dn       = 1'b0;
      guard    = 1'b0;
      in_reset = 1'b0;
      pfd_wide = 1'b0;
    end
    if (!guard_en) guard = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Phase error, nearest edges within half a reference period
  // --------------------------------------------------------------------------
  always @(posedge ref_clk) begin
    if (last_ref_s >= 0.0) ref_period_s = $realtime - last_ref_s;
    last_ref_s = $realtime;
    ref_paired = 1'b0;
    if (!fb_paired && $realtime - last_fb_s < ref_period_s / 2.0) begin
      phase_error_s = last_ref_s - last_fb_s;
      phase_ref_s   = last_ref_s;
      ref_paired    = 1'b1;
      fb_paired     = 1'b1;
      phase_updates++;
    end
  end

  always @(posedge fb_clk) begin
    last_fb_s = $realtime;
    fb_paired = 1'b0;
    if (!ref_paired && $realtime - last_ref_s < ref_period_s / 2.0) begin
      phase_error_s = last_ref_s - last_fb_s;
      phase_ref_s   = last_ref_s;
      ref_paired    = 1'b1;
      fb_paired     = 1'b1;
      phase_updates++;
    end
  end

endmodule
