// ============================================================================
// tb_hoarlo.sv   Self-checking logic bench around the real-number model
// ============================================================================
`timescale 1ns / 1ps

module tb_hoarlo;

    // ========================================================================
    // Limits and hooks
    // ========================================================================
    localparam real COLD_START_LIMIT_NS = 25000.0;
    localparam real RELOCK_LIMIT_NS     = 4000.0;
    localparam int  LOR_EDGE_LIMIT      = 32;
    localparam int  LOR_EDGE_MARGIN     = 4;
    localparam real LOCK_FALL_NS        = 1.0;
    localparam real FREQ_TOLERANCE      = 0.002;
    localparam int  BENCH_TICK_LIMIT    = 100000;

    // status register and sequencer states
    localparam int STATUS_LOCK     = 0;
    localparam int STATUS_LOL      = 1;
    localparam int STATUS_LOR      = 2;
    localparam int STATUS_CAL_DONE = 3;
    localparam int STATUS_CAL_FAIL = 4;
    localparam int STATE_BIAS      = 1;
    localparam int STATE_CAL       = 3;
    localparam int STATE_ACQUIRE   = 8;
    localparam int STATE_FAIL      = 10;

    // gate delays of the lock count sweep
    localparam real GATE_OPEN_S  = 0.3e-9;
    localparam real GATE_CLOSE_S = 1.1e-9;
    localparam int  GATE_PHASES  = 8;

    // ========================================================================
    // Model and host
    // ========================================================================
    `include "model_host.svh"

    bit          ref_running;
    logic        tick;
    int          case_failures;
    int          calibrations;
    real         ref_edge_ns;
    real         fb_edge_ns;
    real         lor_rise_ns;
    real         lock_fall_ns;
    logic [15:0] saved_code [4];

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // The host reference stops on ref_running and resumes on the same grid.
    initial begin
        ref_in = 1'b0;
        forever begin
            #5;
            if (ref_running)
                ref_in = ~ref_in;
        end
    end

    // free-running bench clock for bounded waits
    initial begin
        tick = 1'b0;
        forever #5 tick = ~tick;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    always @(dut.ctrl.state)
        if (dut.ctrl.state == STATE_CAL)
            calibrations++;

    always @(posedge dut.ref_clk)
        ref_edge_ns = $realtime;

    always @(posedge dut.fb_clk)
        fb_edge_ns = $realtime;

    always @(posedge lor)
        lor_rise_ns = $realtime;

    always @(dut.ctrl.state)
        if ($test$plusargs("trace"))
            $display("# %.1f ns: state %0d, band %0d, icp %0d, lock %b", $realtime, dut.ctrl.state,
                     dut.band, dut.icp, lock);

    always @(negedge lock)
        lock_fall_ns = $realtime;

    // The bench clocks run forever, so a wait that never ends is caught by
    // counting bench cycles.
    int bench_ticks = 0;

    always @(posedge tick)
        if (++bench_ticks > BENCH_TICK_LIMIT)
            $fatal(1, "tb_hoarlo: still running after %0d bench cycles", BENCH_TICK_LIMIT);

    // The divide-by-5 to 8 takes a new modulus only while the detector and
    // the lock detector are held.
    int modulus_failures = 0;

    always @(dut.mod)
        if (rst_n === 1'b1 && (dut.pfd_en !== 1'b0 || dut.ctrl.loop_running !== 1'b0)) begin
            modulus_failures++;
            $display("# modulus changed to %b with the detector running at %.1f ns", dut.mod,
                     $realtime);
        end

    // ========================================================================
    // Host access
    // ========================================================================
    // Host signals change on the rising edge of ref_in, half a period away
    // from the rising edge of ref_clk that samples them.
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(posedge ref_in);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(posedge ref_in);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(posedge ref_in);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    function automatic logic [15:0] control_word(input int mode, input bit recal_on_lol);
        return {11'd0, recal_on_lol, 1'b0, 2'(mode), 1'b1};
    endfunction

    function automatic real target_hz(input int mode);
        return (20.0 + 4.0 * mode) * 100.0e6;
    endfunction

    // ========================================================================
    // Bounded waits, in bench clock cycles of 10 ns
    // ========================================================================
    task automatic wait_lock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < cycles && !seen; cycle++) begin
            @(posedge tick);
            seen = lock === 1'b1;
        end
    endtask

    task automatic wait_unlock(input int cycles, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < cycles && !seen; cycle++) begin
            @(posedge tick);
            seen = lock !== 1'b1;
        end
    endtask

    task automatic wait_state(input int state, input int cycles, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < cycles && !seen; cycle++) begin
            @(posedge tick);
            seen = dut.ctrl.state == state;
        end
    endtask

    // Lock must hold for a while, and the model must agree on the frequency.
    task automatic check_locked(input int mode, inout string reason);
        bit   fell;
        real  error;
        if (reason != "")
            return;
        wait_unlock(100, fell);
        error = (dut.ring.freq_hz - target_hz(mode)) / target_hz(mode);
        if (fell)
            reason = "lock fell within 1 us of rising";
        else if (error > FREQ_TOLERANCE || error < -FREQ_TOLERANCE)
            reason = $sformatf("locked at %.4f GHz, not %.1f GHz", dut.ring.freq_hz / 1.0e9,
                               target_hz(mode) / 1.0e9);
    endtask

    // ========================================================================
    // Case bookkeeping
    // ========================================================================
    task automatic report(input string name, input string reason);
        if (reason == "") begin
            $display("case %s: pass", name);
        end else begin
            $display("case %s: FAIL %s", name, reason);
            case_failures++;
        end
    endtask

    // charge on the filter over its total capacitance
    function automatic real filter_level;
        return (dut.params.lpf_c1 * dut.c1top + dut.params.lpf_c2 * dut.vctrl) /
               (dut.params.lpf_c1 + dut.params.lpf_c2);
    endfunction

    task automatic default_hooks;
        dut.ring.freq_scale           = 1.0;
        dut.ring.gain_scale           = 1.0;
        dut.div58.gate_open_delay_s   = 0.0;
        dut.div58.gate_close_delay_s  = 0.0;
        dut.bias.supply_low           = 1'b0;
    endtask

    task automatic hard_reset;
        ref_running = 1'b1;
        default_hooks();
        @(posedge ref_in);
        rst_n     = 1'b0;
        reg_write = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = '0;
        repeat (20) @(posedge tick);
        @(posedge ref_in);
        rst_n = 1'b1;
        repeat (5) @(posedge tick);
    endtask

    // ========================================================================
    // Cold start
    // ========================================================================
    task automatic cold_start(input int mode);
        string       reason = "";
        bit          seen;
        real         start_ns;
        logic [15:0] data;

        hard_reset();
        calibrations = 0;
        write_register(4'd0, control_word(mode, 1'b0));
        start_ns = $realtime;
        wait_lock(3000, seen);

        if (!seen)
            reason = "no lock within 30 us of the enable write";
        else if ($realtime - start_ns > COLD_START_LIMIT_NS)
            reason = $sformatf("lock %.2f us after the enable write", ($realtime - start_ns) / 1000.0);
        else if (calibrations != 1)
            reason = $sformatf("%0d calibrations, not 1", calibrations);
        $display("# cold_start_mode%0d: lock %.2f us after the enable write", mode,
                 ($realtime - start_ns) / 1000.0);
        check_locked(mode, reason);

        read_register(4'd1, data);
        if (reason == "" && (!data[STATUS_CAL_DONE] || data[STATUS_CAL_FAIL]))
            reason = $sformatf("status %h after lock", data);
        // Icarus drops an output argument copied back into an array element
        // here, so the code goes through a local first.
        read_register(4'(8 + mode), data);
        saved_code[mode] = data;
        if (reason == "" && !saved_code[mode][15])
            reason = "stored code not valid after the calibration";
        $display("# cold_start_mode%0d: band %0d, icp %0d, kvco count %0d", mode,
                 saved_code[mode][4:0], saved_code[mode][13:8], dut.ctrl.kvco_count);
        report($sformatf("cold_start_mode%0d", mode), reason);
    endtask

    // ========================================================================
    // Mode change from stored codes
    // ========================================================================
    task automatic mode_change(input int from_mode, input int to_mode);
        string reason = "";
        bit    seen;
        real   start_ns;
        int    cal_before = calibrations;

        write_register(4'd0, control_word(to_mode, 1'b0));
        start_ns = $realtime;
        wait_unlock(10, seen);
        if (!seen)
            reason = "lock did not fall on the mode change";
        wait_lock(1000, seen);

        if (reason != "")
            ;
        else if (!seen)
            reason = "no lock within 10 us";
        else if ($realtime - start_ns > RELOCK_LIMIT_NS)
            reason = $sformatf("relock took %.2f us", ($realtime - start_ns) / 1000.0);
        else if (calibrations != cal_before)
            reason = "a calibration ran";
        $display("# relock_%0d_to_%0d: %.2f us", from_mode, to_mode, ($realtime - start_ns) / 1000.0);
        check_locked(to_mode, reason);
        report($sformatf("relock_%0d_to_%0d", from_mode, to_mode), reason);
    endtask

    // ========================================================================
    // Calibrations that cannot succeed
    // ========================================================================
    task automatic cal_fail(input string name, input real freq_scale, input real gain_scale);
        string       reason = "";
        bit          seen;
        bit          locked = 1'b0;
        logic [15:0] data;

        hard_reset();
        dut.ring.freq_scale = freq_scale;
        dut.ring.gain_scale = gain_scale;
        write_register(4'd0, control_word(3, 1'b0));
        for (int cycle = 0; cycle < 3000 && dut.ctrl.state != STATE_FAIL; cycle++) begin
            @(posedge tick);
            locked |= lock === 1'b1;
        end
        repeat (200) begin
            @(posedge tick);
            locked |= lock === 1'b1;
        end

        read_register(4'd1, data);
        if (dut.ctrl.state != STATE_FAIL)
            reason = "the sequencer did not stop in its failed state";
        else if (!data[STATUS_CAL_FAIL])
            reason = "cal_fail not set";
        else if (data[STATUS_CAL_DONE])
            reason = "cal_done set";
        else if (dut.cp_en !== 1'b0 || dut.pfd_en !== 1'b0)
            reason = "pump or detector enabled";
        else if (locked)
            reason = "lock rose";
        $display("# %s: kvco count %0d, band %0d", name, dut.ctrl.kvco_count, dut.band);
        report(name, reason);
        default_hooks();
    endtask

    // ========================================================================
    // Stale stored codes
    // ========================================================================
    // Codes of mode 3 are stored, the ring drifts while mode 2 runs, and the
    // return to mode 3 must drop the stale codes and calibrate once.
    task automatic stale_codes(input real freq_scale);
        string       reason = "";
        bit          seen;
        bit          dropped = 1'b0;
        int          cal_before;
        logic [15:0] data;

        write_register(4'd0, control_word(2, 1'b0));
        wait_lock(1000, seen);
        if (!seen)
            reason = "mode 2 did not lock before the drift";
        dut.ring.freq_scale = freq_scale;
        repeat (10) @(posedge tick);
        wait_lock(4000, seen);
        repeat (100) @(posedge tick);
        cal_before = calibrations;

        write_register(4'd0, control_word(3, 1'b0));
        wait_unlock(10, seen);
        if (reason == "" && !seen)
            reason = "lock did not fall on the mode change";
        for (int cycle = 0; cycle < 4000 && !(dut.ctrl.state == STATE_CAL); cycle++) begin
            @(posedge tick);
            if (lock === 1'b1 && reason == "")
                reason = "locked on the stale codes";
        end
        read_register(4'd11, data);
        dropped = data[15] === 1'b0;
        wait_lock(4000, seen);

        if (reason != "")
            ;
        else if (!dropped)
            reason = "valid bit of mode 3 not cleared at the time-out";
        else if (!seen)
            reason = "no lock after the new calibration";
        else if (calibrations - cal_before != 1)
            reason = $sformatf("%0d calibrations, not 1", calibrations - cal_before);
        check_locked(3, reason);
        read_register(4'd11, data);
        if (reason == "" && !data[15])
            reason = "valid bit of mode 3 not set after the calibration";
        read_register(4'd1, data);
        if (reason == "" && data[STATUS_CAL_FAIL])
            reason = "cal_fail set";
        report("stale_codes", reason);
    endtask

    // A drift during the acquisition that follows a fresh calibration is a
    // second failure, which must end in cal_fail.
    task automatic stale_after_calibration(input real freq_scale);
        string       reason = "";
        bit          seen;
        bit          locked = 1'b0;
        logic [15:0] data;

        write_register(4'd0, {11'd0, 1'b0, 1'b1, 2'd3, 1'b1});
        wait_state(STATE_CAL, 100, seen);
        if (!seen)
            reason = "cal_start did not start a calibration";
        wait_state(STATE_ACQUIRE, 3000, seen);
        dut.ring.freq_scale = freq_scale;
        for (int cycle = 0; cycle < 3000 && dut.ctrl.state != STATE_FAIL; cycle++) begin
            @(posedge tick);
            locked |= lock === 1'b1;
        end

        read_register(4'd1, data);
        if (reason != "")
            ;
        else if (dut.ctrl.state != STATE_FAIL)
            reason = "no failure after the acquisition time-out";
        else if (!data[STATUS_CAL_FAIL])
            reason = "cal_fail not set";
        else if (locked)
            reason = "lock rose";
        else if (dut.cp_en !== 1'b0)
            reason = "pump enabled after the failure";
        report("stale_after_calibration", reason);
    endtask

    // ========================================================================
    // Lock count with unequal gate delays
    // ========================================================================
    // Both gate delays move by one eighth of a div4_clk period a step, which
    // walks the counting window across the div4_clk edges.
    task automatic lock_count_phase(input int phase);
        string reason = "";
        real   shift_s = phase * 1.0e-8 / (8.0 * GATE_PHASES);
        bit    seen;

        dut.div58.gate_open_delay_s  = GATE_OPEN_S + shift_s;
        dut.div58.gate_close_delay_s = GATE_CLOSE_S + shift_s;
        for (int step = 0; step < 2 && reason == ""; step++) begin
            write_register(4'd0, control_word(step == 0 ? 2 : 3, 1'b0));
            wait_unlock(10, seen);
            wait_lock(1000, seen);
            if (!seen)
                reason = $sformatf("no lock in mode %0d (last count %0d)", step == 0 ? 2 : 3,
                                   dut.ctrl.last_count);
        end
        check_locked(3, reason);
        report($sformatf("lock_count_phase%0d", phase), reason);
    endtask

    // ========================================================================
    // Loss of reference
    // ========================================================================
    // The guard stops the pump one fb_clk period after the last reference
    // edge, so the filter's charge moves by at most Icp*Tref/Ctot.
    task automatic loss_of_reference;
        string reason = "";
        bit    seen;
        int    cal_before = calibrations;
        real   capacity = dut.params.lpf_c1 + dut.params.lpf_c2;
        real   level_before;
        real   drift;
        real   drift_limit;

        lor_rise_ns  = -1.0;
        lock_fall_ns = -1.0;
        @(posedge ref_in);
        ref_running  = 1'b0;
        level_before = filter_level();
        drift_limit  = 1.1 * dut.params.icp_dn[dut.icp] * 10.0e-9 / capacity;
        #1;
        repeat (100) @(posedge tick);
        drift = filter_level() - level_before;

        if (lor !== 1'b1)
            reason = "lor did not rise";
        else if (lock !== 1'b0)
            reason = "lock still high";
        else if (lock_fall_ns < 0.0 || lock_fall_ns - lor_rise_ns > LOCK_FALL_NS)
            reason = "lock did not fall with lor";
        else if (drift > drift_limit || -drift > drift_limit)
            reason = $sformatf("filter moved %.1f mV, limit %.1f mV", drift * 1.0e3,
                               drift_limit * 1.0e3);
        $display("# loss_of_reference: lor %.1f ns after the last ref_clk edge, filter moved %.1f mV",
                 lor_rise_ns - ref_edge_ns, drift * 1.0e3);

        // the reference returns
        repeat (50) @(posedge tick);
        ref_running = 1'b1;
        wait_lock(1000, seen);
        if (reason == "" && !seen)
            reason = "no relock within 10 us of the reference's return";
        else if (reason == "" && calibrations != cal_before)
            reason = "a calibration ran";
        check_locked(3, reason);
        if (reason == "" && lor !== 1'b1)
            reason = "lor not sticky";
        report("loss_of_reference", reason);
    endtask

    // lor counted in fb_clk edges from the last reference edge, watched
    // separately so a late flag is reported with its count
    task automatic loss_of_reference_count;
        string reason = "";
        bit    seen;
        int    edges;

        write_register(4'd1, 16'h0004);
        if (lor !== 1'b0)
            reason = "lor not cleared before the stop";
        @(posedge ref_in);
        ref_running = 1'b0;
        #1;

        // the stop falls half a reference period after the last ref_clk edge
        edges = fb_edge_ns > ref_edge_ns ? 1 : 0;
        for (int cycle = 0; cycle < 2000 && lor !== 1'b1; cycle++) begin
            @(posedge dut.fb_clk or posedge lor);
            if (lor !== 1'b1)
                edges++;
        end
        if (reason != "")
            ;
        else if (lor !== 1'b1)
            reason = "lor did not rise";
        else if (edges > LOR_EDGE_LIMIT + LOR_EDGE_MARGIN)
            reason = $sformatf("lor after %0d fb_clk edges", edges);
        else if (edges < LOR_EDGE_LIMIT - 1)
            reason = $sformatf("lor after only %0d fb_clk edges", edges);
        else if (lock !== 1'b0)
            reason = "lock still high at lor";
        $display("# loss_of_reference_count: lor after %0d fb_clk edges", edges);
        ref_running = 1'b1;
        wait_lock(1000, seen);
        if (reason == "" && !seen)
            reason = "no relock after the reference's return";
        report("loss_of_reference_count", reason);
    endtask

    // ========================================================================
    // Loss of lock
    // ========================================================================
    // A step of the ring's frequency throws the phase error out of the lock
    // window for many cycles.
    task automatic loss_of_lock(input bit recal_on_lol, input real freq_scale);
        string       reason = "";
        string       name = recal_on_lol ? "loss_of_lock_recal" : "loss_of_lock_hold";
        bit          seen;
        int          cal_before;
        logic [15:0] data;

        write_register(4'd0, control_word(3, recal_on_lol));
        write_register(4'd1, 16'h0002);
        wait_lock(10, seen);
        if (!seen)
            reason = "not locked at the start";
        cal_before = calibrations;
        dut.ring.freq_scale = freq_scale;
        wait_unlock(200, seen);
        if (reason == "" && !seen)
            reason = "lock did not fall";
        read_register(4'd1, data);
        if (reason == "" && !data[STATUS_LOL])
            reason = "lol not set";
        wait_lock(4000, seen);
        if (reason != "")
            ;
        else if (!seen)
            reason = "no relock";
        else if (!recal_on_lol && calibrations != cal_before)
            reason = "a calibration ran with recal_on_lol clear";
        else if (recal_on_lol && calibrations - cal_before != 1)
            reason = $sformatf("%0d calibrations with recal_on_lol set", calibrations - cal_before);
        check_locked(3, reason);
        read_register(4'd1, data);
        if (reason == "" && !data[STATUS_LOL])
            reason = "lol not sticky";
        report(name, reason);
    endtask

    // ========================================================================
    // Registers
    // ========================================================================
    task automatic check_register(input logic [3:0] address, input logic [15:0] data,
                                  input logic [15:0] expected, inout string reason);
        logic [15:0] value;
        write_register(address, data);
        read_register(address, value);
        if (reason == "" && value !== expected)
            reason = $sformatf("register %0d reads %h after writing %h, not %h", address, value,
                               data, expected);
    endtask

    task automatic registers_rw;
        string       reason = "";
        logic [15:0] value;
        logic [15:0] kvco;

        // ktrim, band and icp without their override, and every stored code
        check_register(4'd6, 16'hA5C3, 16'hA5C3, reason);
        check_register(4'd6, 16'h5A3C, 16'h5A3C, reason);
        check_register(4'd6, 16'd700, 16'd700, reason);
        check_register(4'd2, 16'hFF7F, 16'h001F, reason);
        check_register(4'd2, 16'h0015, 16'h0015, reason);
        check_register(4'd2, 16'h0000, 16'h0000, reason);
        check_register(4'd3, 16'hFF7F, 16'h003F, reason);
        check_register(4'd3, 16'h002A, 16'h002A, reason);
        check_register(4'd3, 16'h0000, 16'h0000, reason);
        for (int mode = 0; mode < 3; mode++) begin
            check_register(4'(8 + mode), 16'hFFFF, 16'hBF1F, reason);
            check_register(4'(8 + mode), 16'h2A15, 16'h2A15, reason);
            check_register(4'(8 + mode), saved_code[mode], saved_code[mode], reason);
        end

        // ctrl, with the running mode and enable kept
        check_register(4'd0, control_word(3, 1'b1), 16'h0017, reason);
        check_register(4'd0, control_word(3, 1'b0), 16'h0007, reason);

        // read-only and unused addresses
        read_register(4'd4, kvco);
        write_register(4'd4, ~kvco);
        read_register(4'd4, value);
        if (reason == "" && value !== kvco)
            reason = "kvco register written";
        for (int address = 12; address < 16; address++) begin
            write_register(4'(address), 16'hFFFF);
            read_register(4'(address), value);
            if (reason == "" && value !== 16'h0000)
                reason = $sformatf("unused address %0d reads %h", address, value);
        end
        write_register(4'd7, 16'hFFFF);
        read_register(4'd7, value);
        if (reason == "" && value !== 16'h0000)
            reason = $sformatf("unused address 7 reads %h", value);
        if (reason == "" && lock !== 1'b1)
            reason = "lock lost during register access";
        report("registers_rw", reason);
    endtask

    // lol and lor are both set by the cases before this one
    task automatic registers_w1c;
        string       reason = "";
        logic [15:0] value;

        read_register(4'd1, value);
        if (!value[STATUS_LOL] || !value[STATUS_LOR])
            reason = $sformatf("status %h, lol and lor not both set", value);
        write_register(4'd1, 16'hFFF9);
        read_register(4'd1, value);
        if (reason == "" && (!value[STATUS_LOL] || !value[STATUS_LOR]))
            reason = "a write of 0 cleared lol or lor";
        write_register(4'd1, 16'h0002);
        read_register(4'd1, value);
        if (reason == "" && (value[STATUS_LOL] || !value[STATUS_LOR]))
            reason = $sformatf("status %h after clearing lol", value);
        write_register(4'd1, 16'h0004);
        read_register(4'd1, value);
        if (reason == "" && (value[STATUS_LOL] || value[STATUS_LOR]))
            reason = $sformatf("status %h after clearing lor", value);
        if (reason == "" && (lor !== 1'b0 || !value[STATUS_LOCK]))
            reason = "lor pin high or lock bit low after clearing";
        report("registers_w1c", reason);
    endtask

    // ========================================================================
    // Overrides
    // ========================================================================
    task automatic overrides;
        string       reason = "";
        logic [4:0]  band_code = dut.ctrl.band_code;
        logic [5:0]  icp_code = dut.ctrl.icp_code;
        logic [4:0]  forced_band = band_code ^ 5'b10101;
        logic [5:0]  forced_icp = icp_code ^ 6'b010110;
        bit          seen;

        write_register(4'd3, {8'd0, 1'b1, 1'b0, forced_icp});
        repeat (3) @(posedge tick);
        if (dut.cp.icp !== forced_icp)
            reason = $sformatf("pump sees icp %0d, not the override %0d", dut.cp.icp, forced_icp);
        write_register(4'd3, {10'd0, forced_icp});
        repeat (3) @(posedge tick);
        if (reason == "" && dut.cp.icp !== icp_code)
            reason = "pump code not restored";

        write_register(4'd2, {8'd0, 1'b1, 2'b00, forced_band});
        repeat (3) @(posedge tick);
        if (reason == "" && dut.ring.band_now != forced_band)
            reason = $sformatf("ring sees band %0d, not the override %0d", dut.ring.band_now,
                               forced_band);
        write_register(4'd2, {11'd0, forced_band});
        repeat (3) @(posedge tick);
        if (reason == "" && dut.ring.band_now != band_code)
            reason = "ring band not restored";

        // the band override threw the loop out of lock
        wait_lock(1000, seen);
        if (reason == "" && !seen)
            reason = "no relock after the overrides";
        write_register(4'd1, 16'h0006);
        report("overrides", reason);
    endtask

    // ========================================================================
    // Bias ready
    // ========================================================================
    // The sequencer waits for ready however late it comes.
    task automatic late_ready;
        string reason = "";
        bit    seen;
        real   release_ns;

        hard_reset();
        calibrations = 0;
        dut.bias.supply_low = 1'b1;
        write_register(4'd0, control_word(1, 1'b0));
        repeat (300) @(posedge tick);
        if (dut.ctrl.state != STATE_BIAS)
            reason = "the sequencer left its bias wait without ready";
        else if (dut.vco_en !== 1'b0 || dut.preset_en !== 1'b0)
            reason = "ring or preset enabled before ready";

        dut.bias.supply_low = 1'b0;
        release_ns = $realtime;
        wait_lock(3000, seen);
        if (reason != "")
            ;
        else if (!seen)
            reason = "no lock within 30 us of the supply's return";
        else if ($realtime - release_ns > COLD_START_LIMIT_NS)
            reason = $sformatf("lock %.2f us after the supply's return",
                               ($realtime - release_ns) / 1000.0);
        else if (calibrations != 1)
            reason = $sformatf("%0d calibrations, not 1", calibrations);
        check_locked(1, reason);
        report("late_ready", reason);
    endtask

    // A bias fault while locked drops lock, clears every stored code and
    // restarts with a calibration.
    task automatic ready_drop;
        string       reason = "";
        bit          seen;
        int          cal_before;
        logic [15:0] data;

        for (int mode = 0; mode < 4; mode++)
            write_register(4'(8 + mode), saved_code[mode]);
        cal_before = calibrations;
        dut.bias.supply_low = 1'b1;
        wait_unlock(10, seen);
        if (!seen)
            reason = "lock did not fall with ready";
        repeat (100) @(posedge tick);
        for (int mode = 0; mode < 4; mode++) begin
            read_register(4'(8 + mode), data);
            if (reason == "" && data[15])
                reason = $sformatf("valid bit of mode %0d kept", mode);
        end

        dut.bias.supply_low = 1'b0;
        wait_lock(3000, seen);
        if (reason != "")
            ;
        else if (!seen)
            reason = "no lock after ready returned";
        else if (calibrations - cal_before != 1)
            reason = $sformatf("%0d calibrations, not 1", calibrations - cal_before);
        check_locked(1, reason);
        report("ready_drop", reason);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin
        int model_failures;
        int mode_order [13];

        mode_order    = '{0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0};
        ref_running   = 1'b1;
        rst_n         = 1'b0;
        reg_write     = 1'b0;
        reg_addr      = 4'd0;
        reg_wdata     = '0;
        case_failures = 0;
        calibrations  = 0;

        for (int mode = 0; mode < 4; mode++)
            cold_start(mode);

        // every ordered pair of modes from codes stored by the cold starts
        for (int mode = 0; mode < 3; mode++)
            write_register(4'(8 + mode), saved_code[mode]);
        for (int step = 1; step < 13; step++)
            mode_change(mode_order[step - 1], mode_order[step]);

        write_register(4'd0, control_word(3, 1'b0));
        begin
            bit seen;
            wait_lock(1000, seen);
        end
        registers_rw();
        overrides();

        for (int phase = 0; phase < GATE_PHASES; phase++)
            lock_count_phase(phase);
        default_hooks();

        loss_of_reference();
        loss_of_reference_count();
        loss_of_lock(1'b0, 0.97);
        registers_w1c();
        loss_of_lock(1'b1, 1.0);

        stale_codes(0.94);
        stale_after_calibration(1.0);

        cal_fail("cal_fail_band", 0.6, 1.0);
        cal_fail("cal_fail_kvco", 1.0, 0.1);

        late_ready();
        ready_drop();

        report("modulus_changes", modulus_failures == 0 ? "" :
               $sformatf("%0d modulus changes with the detector running", modulus_failures));

        model_failures = dut.assert_failures;
        $display("# model assertion failures = %0d", model_failures);
        $display("logic.failures = %0d", case_failures + model_failures);
        $finish;
    end

endmodule
