// ============================================================================
// tb_model_run.sv   Cold start, relock and phase step runs
// ============================================================================

`timescale 1s / 1fs

module tb_model_run;

  localparam real REF_PERIOD_S  = 10.0e-9;
  localparam real PHASE_STEP_S  = 0.5e-9;
  localparam int  LOCK_LIMIT    = 6000;   // reference cycles allowed for a lock
  localparam int  DROP_LIMIT    = 50;     // cycles for lock to fall after a mode change
  localparam int  SETTLE_CYCLES = 400;    // cycles in lock ahead of the step
  localparam int  STEP_BEFORE   = 10;
  localparam int  STEP_AFTER    = 120;

  `include "model_host.svh"
  `include "model_tasks.svh"

  real         ref_delay_s = 0.0;
  string       run;

  // --------------------------------------------------------------------------
  // Reference, 100 MHz, every edge moved by ref_delay_s
  // --------------------------------------------------------------------------
  int ref_cycle = 0;

  initial begin
    forever begin
      #(ref_cycle * REF_PERIOD_S + ref_delay_s - $realtime);
      ref_in = 1'b1;
      #(ref_cycle * REF_PERIOD_S + REF_PERIOD_S / 2.0 + ref_delay_s - $realtime);
      ref_in = 1'b0;
      ref_cycle++;
    end
  end

  function automatic logic [15:0] control(input int mode);
    return 16'h0001 | (16'(mode) << 1);
  endfunction

  // --------------------------------------------------------------------------
  // Waits bounded by reference cycles
  // --------------------------------------------------------------------------
  task automatic wait_drop(input string what);
    int cycles = 0;
    while (lock !== 1'b0) begin
      @(posedge dut.ref_clk or negedge lock);
      if (lock !== 1'b0 && ++cycles > DROP_LIMIT)
        $fatal(1, "tb_model_run: lock still high %0d cycles after %s", DROP_LIMIT, what);
    end
  endtask

  task automatic report_lock(input int mode);
    logic [15:0] count;
    real         vctrl = dut.vctrl;
    read_register(4'd4, count);
    $display("icp_code %0d %0d", mode, dut.icp);
    $display("band_code %0d %0d", mode, dut.band);
    $display("dcount %0d %0d", mode, count);
    $display("lock_vctrl %0d %.4f", mode, vctrl);
  endtask

  // --------------------------------------------------------------------------
  // Runs
  // --------------------------------------------------------------------------
  task automatic cold_start(input int mode);
    reset_logic();
    write_register(4'd0, control(mode));
    wait_lock($sformatf("cold start into mode %0d", mode));
    $display("cold_start_us %0d %.3f", mode, ($realtime - write_time_s) * 1.0e6);
  endtask

  task automatic run_cold;
    for (int mode = 0; mode < 4; mode++) begin
      cold_start(mode);
      report_lock(mode);
    end
  endtask

  task automatic change_mode(input int from, input int to, output real took_us);
    write_register(4'd0, control(to));
    wait_drop($sformatf("the change from mode %0d to %0d", from, to));
    wait_lock($sformatf("the change from mode %0d to %0d", from, to));
    took_us = ($realtime - write_time_s) * 1.0e6;
  endtask

  task automatic run_relock;
    int  order [0:12] = '{0, 1, 2, 3, 0, 2, 0, 3, 1, 3, 2, 1, 0};
    real took_us;
    cold_start(0);

    // Modes 1 to 3 are calibrated on their first entry, so one pass stores
    // every mode's codes before the timed changes.
    for (int mode = 1; mode <= 4; mode++) begin
      change_mode(mode - 1, mode % 4, took_us);
      $display("# calibrating change %0d to %0d took %.3f us", mode - 1, mode % 4, took_us);
    end

    for (int i = 0; i < 12; i++) begin
      change_mode(order[i], order[i+1], took_us);
      $display("relock_us %0d %0d %.3f", order[i], order[i+1], took_us);
    end
  endtask

  real record_ref_s   [0:1023];
  real record_error_s [0:1023];
  int  records   = 0;
  bit  recording = 1'b0;

  always @(dut.pfd.phase_updates)
    if (recording && records < 1024) begin
      record_ref_s[records]   = dut.pfd.phase_ref_s;
      record_error_s[records] = dut.pfd.phase_error_s;
      records++;
    end

  task automatic run_step;
    int  band_code;
    int  icp_code;
    int  first;
    int  waited = 0;
    real step_s;

    reset_logic();
    if ($value$plusargs("band=%d", band_code)) write_register(4'd2, 16'h0080 | 16'(band_code));
    if ($value$plusargs("icp=%d", icp_code)) write_register(4'd3, 16'h0080 | 16'(icp_code));
    write_register(4'd0, control(3));
    wait_lock("lock in mode 3 ahead of the step");
    report_lock(3);
    repeat (SETTLE_CYCLES - STEP_BEFORE - 2) @(posedge dut.ref_clk);
    recording = 1'b1;
    repeat (STEP_BEFORE + 2) @(posedge dut.ref_clk);

    // Moved just after a falling ref_in edge, the step reaches the second
    // ref_clk edge from here, because the receiver inverts.
    @(negedge ref_in);
    ref_delay_s = PHASE_STEP_S;
    step_s      = $realtime + REF_PERIOD_S / 2.0;

    first = records;
    while (records == 0 || record_ref_s[records-1] < step_s || records - first < STEP_AFTER + 2) begin
      @(posedge dut.ref_clk);
      if (++waited > 4 * STEP_AFTER)
        $fatal(1, "tb_model_run: %0d phase records after the step, %0d expected",
               records - first, STEP_AFTER);
    end

    first = 0;
    while (record_ref_s[first] < step_s) first++;
    if (first < STEP_BEFORE) $fatal(1, "tb_model_run: %0d phase records before the step", first);
    for (int i = first - STEP_BEFORE; i < first + STEP_AFTER; i++)
      $display("phase %0d %.6e", i - first, record_error_s[i]);
  endtask

  initial begin
    // from X to 0, so that every asynchronous reset sees an edge
    rst_n = 1'b0;
    if (!$value$plusargs("run=%s", run)) $fatal(1, "tb_model_run: no +run=cold|relock|step given");
    wait (dut.params.loaded);
    if (run == "cold") run_cold();
    else if (run == "relock") run_relock();
    else if (run == "step") run_step();
    else $fatal(1, "tb_model_run: unknown run '%s'", run);
    $display("assert_failures %0d", dut.assert_failures);
    $finish;
  end

endmodule
