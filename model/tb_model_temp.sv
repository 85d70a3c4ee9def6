// ============================================================================
// tb_model_temp.sv   Lock held through a die temperature sweep
// ============================================================================

`timescale 1s / 1fs

module tb_model_temp;

  localparam real REF_PERIOD_S  = 10.0e-9;
  localparam int  LOCK_LIMIT    = 6000;    // reference cycles allowed for the first lock
  localparam int  SETTLE_CYCLES = 200;     // in lock ahead of the sweep
  localparam int  HOLD_CYCLES   = 500;     // at the far end after the sweep

  // The whole range in 100 us, one step of drift_share a reference cycle.
  // A die heats far more slowly, and a faster sweep only adds tracking
  // error, so this is the harsher case.
  localparam int  SWEEP_CYCLES  = 10000;

  `include "model_host.svh"
  `include "model_tasks.svh"

  real         from_share;
  real         to_share;

  // --------------------------------------------------------------------------
  // Reference, 100 MHz
  // --------------------------------------------------------------------------
  initial begin
    forever begin
      #(REF_PERIOD_S / 2.0) ref_in = 1'b1;
      #(REF_PERIOD_S / 2.0) ref_in = 1'b0;
    end
  end

  // --------------------------------------------------------------------------
  // One sweep: calibrate at from_share, sweep to to_share, hold
  // --------------------------------------------------------------------------
  bit  watching = 1'b0;
  real phase_max_s;

  always @(dut.pfd.phase_updates)
    if (watching && $abs(dut.pfd.phase_error_s) > phase_max_s) phase_max_s = $abs(dut.pfd.phase_error_s);

  // A sweep ends at the first reference edge that finds lock low, because
  // the loop has let go and the filter then runs to a rail.
  task automatic sweep(input int mode);
    logic [15:0] status;
    real         lock_vctrl;
    real         vctrl_min;
    real         vctrl_max;
    real         lost_share = -1.0;

    dut.ring.drift_share = from_share;
    reset_logic();
    write_register(4'd0, 16'h0001 | (16'(mode) << 1));
    wait_lock($sformatf("mode %0d, drift_share %g", mode, from_share));
    repeat (SETTLE_CYCLES) @(posedge dut.ref_clk);
    lock_vctrl  = dut.vctrl;
    vctrl_min   = lock_vctrl;
    vctrl_max   = lock_vctrl;
    phase_max_s = 0.0;
    watching    = 1'b1;

    for (int cycle = 1; cycle <= SWEEP_CYCLES + HOLD_CYCLES && lost_share < 0.0; cycle++) begin
      @(posedge dut.ref_clk);
      if (dut.vctrl < vctrl_min) vctrl_min = dut.vctrl;
      if (dut.vctrl > vctrl_max) vctrl_max = dut.vctrl;
      if (lock !== 1'b1) lost_share = dut.ring.drift_share;
      else if (cycle <= SWEEP_CYCLES)
        dut.ring.drift_share = from_share + (to_share - from_share) * cycle / SWEEP_CYCLES;
    end

    watching = 1'b0;
    read_register(4'd1, status);
    $display("temp_hold mode=%0d from=%.3f band=%0d icp=%0d lock_v=%.4f end_v=%.4f min_v=%.4f max_v=%.4f lost=%.4f lol=%0b phase_ps=%.1f",
             mode, from_share, dut.band, dut.icp, lock_vctrl, dut.vctrl, vctrl_min, vctrl_max,
             lost_share, status[1], phase_max_s * 1.0e12);
  endtask

  initial begin
    // from X to 0, so that every asynchronous reset sees an edge
    rst_n = 1'b0;
    if (!$value$plusargs("from=%f", from_share)) $fatal(1, "tb_model_temp: no +from=SHARE given");
    wait (dut.params.loaded);
    if (!dut.params.drift_loaded) $fatal(1, "tb_model_temp: no +drift_params=FILE given");
    if (from_share != 0.0 && from_share != 1.0) $fatal(1, "tb_model_temp: +from must be 0 or 1");
    to_share = 1.0 - from_share;
    for (int mode = 0; mode < 4; mode++) sweep(mode);
    $display("assert_failures %0d", dut.assert_failures);
    $finish;
  end

endmodule
