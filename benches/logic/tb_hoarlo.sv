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
    localparam int  BENCH_TICK_LIMIT    = 150000;
    localparam real VCTRL_MARGIN        = 0.5;
    localparam int  KTRIM_RESET         = 700;

    // A start from stored codes reaches its calibration after the bias wait,
    // the reload and one check count, about 2 us, and through the
    // acquisition time-out only after more than 10 us.
    localparam real CHECK_LIMIT_NS      = 3000.0;

    // status register and sequencer states
    localparam int STATUS_LOCK     = 0;
    localparam int STATUS_LOL      = 1;
    localparam int STATUS_LOR      = 2;
    localparam int STATUS_CAL_DONE = 3;
    localparam int STATUS_CAL_FAIL = 4;
    localparam int STATUS_LOCKED   = 5;
    localparam int STATE_BIAS      = 1;
    localparam int STATE_CAL       = 3;
    localparam int STATE_ACQUIRE   = 8;
    localparam int STATE_FAIL      = 10;

    // gate delays of the lock count sweep
    localparam real GATE_OPEN_S  = 0.3e-9;
    localparam real GATE_CLOSE_S = 1.1e-9;
    localparam int  GATE_PHASES  = 8;

    // counting windows of a calibration, in reference cycles
    localparam int SEARCH_CYCLES = 32;
    localparam int REFINE_CYCLES = 64;
    localparam int KVCO_CYCLES   = 500;
    localparam int LOCK_CYCLES   = 32;
    localparam int WINDOW_LOG    = 256;

    // ========================================================================
    // Model and host
    // ========================================================================
    `include "model_host.svh"

    bit          ref_running;
    logic        tick;
    int          case_failures;
    int          cases_run;
    int          checks_made;
    int          calibrations;
    int          acquisitions;
    real         cal_begin_ns;
    int          cal_first_window;
    int          windows_seen = 0;
    int          ktrim_value;
    real         ref_edge_ns;
    real         fb_edge_ns;
    real         fb_period_ns;
    real         lor_rise_ns;
    int          fb_edges = 0;
    int          lor_rise_edges;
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
        if (dut.ctrl.state == STATE_CAL) begin
            calibrations++;
            cal_begin_ns     = $realtime;
            cal_first_window = windows_seen;
        end else if (dut.ctrl.state == STATE_ACQUIRE) begin
            acquisitions++;
        end

    always @(posedge dut.ref_clk)
        ref_edge_ns = $realtime;

    always @(posedge dut.fb_clk) begin
        fb_period_ns = $realtime - fb_edge_ns;
        fb_edge_ns   = $realtime;
        fb_edges++;
    end

    always @(posedge lor) begin
        lor_rise_ns    = $realtime;
        lor_rise_edges = fb_edges;
    end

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

    // vctrl over an outage of the reference
    bit  vctrl_watching = 1'b0;
    real vctrl_low;
    real vctrl_high;

    always @(posedge tick)
        if (vctrl_watching) begin
            if (dut.vctrl < vctrl_low)
                vctrl_low = dut.vctrl;
            if (dut.vctrl > vctrl_high)
                vctrl_high = dut.vctrl;
        end

    // ------------------------------------------------------------------------
    // Counting windows, from the pins and the model's gated prescaler clock
    // ------------------------------------------------------------------------
    // Every edge that the gated prescaler sees between the fall and the rise
    // of cnt_clr is counted here, apart from the logic's own counter.
    int  window_count  [WINDOW_LOG];
    int  window_cycles [WINDOW_LOG];
    int  window_band   [WINDOW_LOG];
    int  window_psel   [WINDOW_LOG];
    int  gated_edges   = 0;
    real gate_rise_ns  = -1.0;
    real gate_fall_ns  = -1.0;
    int  gate_band     = 0;
    int  gate_psel     = 0;

    always @(negedge dut.cnt_clr)
        gated_edges = 0;

    always @(posedge dut.div58.gated_clk)
        if (dut.cnt_clr === 1'b0)
            gated_edges++;

    always @(posedge dut.cnt_en) begin
        gate_rise_ns = $realtime;
        gate_band    = dut.band;
        gate_psel    = dut.psel;
    end

    always @(negedge dut.cnt_en)
        gate_fall_ns = $realtime;

    // A captured window ends three reference periods after its gate shut,
    // and an aborted one ends with its gate.
    int  log_index;

    always @(posedge dut.cnt_clr)
        if (gate_fall_ns > gate_rise_ns && $realtime - gate_fall_ns > 25.0) begin
            log_index                = windows_seen % WINDOW_LOG;
            window_count[log_index]  = gated_edges;
            window_cycles[log_index] = int'((gate_fall_ns - gate_rise_ns) / 10.0);
            window_band[log_index]   = gate_band;
            window_psel[log_index]   = gate_psel;
            windows_seen++;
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
        if (address == 4'd6)
            ktrim_value = data;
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

    // ========================================================================
    // Case bookkeeping
    // ========================================================================
    // One check of a case. The first that fails gives the case its reason.
    task automatic verify(input bit ok, input string failure, inout string reason);
        checks_made++;
        if (!ok && reason == "")
            reason = failure;
    endtask

    task automatic report(input string name, input string reason);
        cases_run++;
        if (reason == "") begin
            $display("case %s: pass", name);
        end else begin
            $display("case %s: FAIL %s", name, reason);
            case_failures++;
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
        verify(!fell, "lock fell within 1 us of rising", reason);
        verify(error <= FREQ_TOLERANCE && error >= -FREQ_TOLERANCE,
               $sformatf("locked at %.4f GHz, not %.1f GHz", dut.ring.freq_hz / 1.0e9,
                         target_hz(mode) / 1.0e9), reason);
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
        rst_n       = 1'b0;
        reg_write   = 1'b0;
        reg_addr    = 4'd0;
        reg_wdata   = '0;
        ktrim_value = KTRIM_RESET;
        repeat (20) @(posedge tick);
        @(posedge ref_in);
        rst_n = 1'b1;
        repeat (5) @(posedge tick);
    endtask

    function automatic int magnitude(input int value);
        return value < 0 ? -value : value;
    endfunction

    // ========================================================================
    // Registers against what they stand for
    // ========================================================================
    // The last window's count, read just after a window has been captured so
    // that no other ends before the read.
    task automatic check_count_register(inout string reason);
        logic [15:0] value;
        int          last;
        @(posedge dut.cnt_clr);
        #1;
        last = window_count[(windows_seen - 1) % WINDOW_LOG];
        repeat (2) @(posedge dut.ref_clk);
        read_register(4'd5, value);
        verify(value == last, $sformatf("count register reads %0d, the last window counted %0d",
                                        value, last), reason);
    endtask

    // status and ctrl of a mode in lock
    task automatic check_status_locked(input int mode, inout string reason);
        logic [15:0] value;
        read_register(4'd1, value);
        verify(value[STATUS_LOCK] === lock && lock === 1'b1,
               $sformatf("status %h, lock bit against the lock pin %b", value, lock), reason);
        verify(value[STATUS_LOR] === lor,
               $sformatf("status %h, lor bit against the lor pin %b", value, lor), reason);
        verify(value[7:5] == STATUS_LOCKED, $sformatf("status %h, state field not locked", value),
               reason);
        verify(value[STATUS_CAL_DONE] && !value[STATUS_CAL_FAIL],
               $sformatf("status %h, cal_done and cal_fail not 1 and 0 in lock", value), reason);
        read_register(4'd0, value);
        verify((value & 16'hFFEF) == {11'd0, 1'b0, 1'b0, 2'(mode), 1'b1},
               $sformatf("ctrl reads %h in lock in mode %0d", value, mode), reason);
    endtask

    // The calibration is worked out again from the bench's own window counts:
    // the band search, the nearer band of the refine, the count difference
    // of the taps and round(Ktrim * M / dcount). Every register that holds a
    // result, and the band and pump code that the model runs on, must agree.
    task automatic check_calibration(input string name, input int mode, inout string reason);
        int          first    = cal_first_window;
        int          modulus  = 5 + mode;
        int          trial    = 16;
        int          code     = 16;
        int          kept     = 0;
        int          index;
        int          searched;
        int          neighbour;
        int          chosen;
        int          errors [2];
        int          low_count;
        int          high_count;
        int          dcount;
        int          trim;
        logic [15:0] value;

        verify(windows_seen - first >= 9, $sformatf("%0d windows counted since the calibration began",
                                                    windows_seen - first), reason);
        if (windows_seen - first < 9)
            return;

        // band search from the top bit down, a bit kept while the count
        // reaches 32 M
        for (int step = 0; step < 5; step++) begin
            index = (first + step) % WINDOW_LOG;
            verify(window_band[index] == code && window_cycles[index] == SEARCH_CYCLES
                   && window_psel[index] == 0,
                   $sformatf("search step %0d counted band %0d over %0d cycles, not band %0d", step,
                             window_band[index], window_cycles[index], code), reason);
            kept  = window_count[index] >= SEARCH_CYCLES * modulus ? code : code & ~trial;
            trial = trial >> 1;
            code  = kept | trial;
        end
        searched  = kept;
        neighbour = searched == 31 ? 30 : searched + 1;

        // refine, the band found and its neighbour
        for (int step = 0; step < 2; step++) begin
            index = (first + 5 + step) % WINDOW_LOG;
            verify(window_band[index] == (step == 0 ? searched : neighbour)
                   && window_cycles[index] == REFINE_CYCLES,
                   $sformatf("refine step %0d counted band %0d over %0d cycles", step,
                             window_band[index], window_cycles[index]), reason);
            errors[step] = magnitude(window_count[index] - REFINE_CYCLES * modulus);
        end
        chosen = errors[1] < errors[0] ? neighbour : searched;

        // Kvco, low tap then high tap
        index     = (first + 7) % WINDOW_LOG;
        low_count = window_count[index];
        verify(window_psel[index] == 1 && window_cycles[index] == KVCO_CYCLES
               && window_band[index] == chosen,
               $sformatf("low tap count at psel %0d, band %0d, %0d cycles", window_psel[index],
                         window_band[index], window_cycles[index]), reason);
        index      = (first + 8) % WINDOW_LOG;
        high_count = window_count[index];
        verify(window_psel[index] == 2 && window_cycles[index] == KVCO_CYCLES
               && window_band[index] == chosen,
               $sformatf("high tap count at psel %0d, band %0d, %0d cycles", window_psel[index],
                         window_band[index], window_cycles[index]), reason);
        dcount = high_count - low_count;
        trim   = dcount > 0 ? int'($floor(real'(ktrim_value * modulus) / dcount + 0.5)) : 0;
        $display("# %s: search band %0d, refine errors %0d and %0d, band %0d, dcount %0d, icp %0d",
                 name, searched, errors[0], errors[1], chosen, dcount, trim);

        read_register(4'd4, value);
        verify(value == dcount, $sformatf("kvco register reads %0d, the taps counted %0d", value,
                                          dcount), reason);
        read_register(4'(8 + mode), value);
        verify(value[4:0] == chosen, $sformatf("code register band %0d, not %0d", value[4:0], chosen),
               reason);
        verify(value[13:8] == trim, $sformatf("code register icp %0d, not round(%0d * %0d / %0d) = %0d",
                                              value[13:8], ktrim_value, modulus, dcount, trim), reason);
        verify(value[15], "code register not valid after lock", reason);
        verify(value[14] == 1'b0 && value[7:5] == 3'b000,
               $sformatf("code register unused bits %h", value), reason);
        verify(dut.band == chosen && dut.ring.band_now == chosen,
               $sformatf("ring runs on band %0d, not %0d", dut.ring.band_now, chosen), reason);
        verify(dut.icp == trim && dut.cp.icp == trim,
               $sformatf("pump runs on code %0d, not %0d", dut.cp.icp, trim), reason);
        check_status_locked(mode, reason);
        check_count_register(reason);
    endtask

    // ========================================================================
    // Cold start
    // ========================================================================
    // Nothing is stored before the first lock of the calibration.
    task automatic cold_start(input int mode);
        string       reason = "";
        bit          seen;
        real         start_ns;
        logic [15:0] data;

        hard_reset();
        calibrations = 0;
        read_register(4'd6, data);
        verify(data == KTRIM_RESET, $sformatf("ktrim reads %0d after reset", data), reason);
        write_register(4'd0, control_word(mode, 1'b0));
        start_ns = $realtime;
        wait_state(STATE_ACQUIRE, 3000, seen);
        read_register(4'd1, data);
        verify(seen && !data[STATUS_CAL_DONE],
               $sformatf("status %h at the start of the acquisition", data), reason);
        read_register(4'(8 + mode), data);
        verify(!data[15], "code valid before the first lock", reason);
        wait_lock(3000, seen);

        verify(seen, "no lock within 30 us of the enable write", reason);
        verify($realtime - start_ns <= COLD_START_LIMIT_NS,
               $sformatf("lock %.2f us after the enable write", ($realtime - start_ns) / 1000.0),
               reason);
        verify(calibrations == 1, $sformatf("%0d calibrations, not 1", calibrations), reason);
        $display("# cold_start_mode%0d: lock %.2f us after the enable write", mode,
                 ($realtime - start_ns) / 1000.0);
        check_locked(mode, reason);
        check_calibration($sformatf("cold_start_mode%0d", mode), mode, reason);

        // Icarus drops an output argument copied back into an array element
        // here, so the code goes through a local first.
        read_register(4'(8 + mode), data);
        saved_code[mode] = data;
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
        verify(seen, "lock did not fall on the mode change", reason);
        wait_lock(1000, seen);

        verify(seen, "no lock within 10 us", reason);
        verify($realtime - start_ns <= RELOCK_LIMIT_NS,
               $sformatf("relock took %.2f us", ($realtime - start_ns) / 1000.0), reason);
        verify(calibrations == cal_before, "a calibration ran", reason);
        $display("# relock_%0d_to_%0d: %.2f us", from_mode, to_mode, ($realtime - start_ns) / 1000.0);
        check_locked(to_mode, reason);
        report($sformatf("relock_%0d_to_%0d", from_mode, to_mode), reason);
    endtask

    // ========================================================================
    // Stored band check
    // ========================================================================
    // A stored band whose vmid frequency has moved, but whose tuning range
    // still holds the target, must pass the check and relock on its codes.
    // The ring is scaled so that mode 3's band sits DRIFT_SHARE below the
    // target at vmid, inside the check's tolerance of 26 counts in 512.
    localparam real DRIFT_SHARE = 0.035;

    task automatic stored_band_drift;
        string       reason = "";
        bit          seen;
        real         start_ns;
        real         centre_hz;
        int          cal_before;
        int          first;
        int          check_count = -1;
        logic [15:0] code;

        write_register(4'd0, control_word(2, 1'b0));
        wait_unlock(10, seen);
        wait_lock(1000, seen);
        verify(seen, "mode 2 did not lock before the drift", reason);
        read_register(4'd11, code);
        centre_hz = dut.ring.band_freq(code[4:0], 1.25) / dut.ring.freq_scale;
        dut.ring.freq_scale = (1.0 - DRIFT_SHARE) * target_hz(3) / centre_hz;
        repeat (10) @(posedge tick);
        wait_lock(4000, seen);
        repeat (100) @(posedge tick);
        cal_before = calibrations;

        write_register(4'd0, control_word(3, 1'b0));
        start_ns = $realtime;
        first    = windows_seen;
        wait_unlock(10, seen);
        wait_lock(1000, seen);
        for (int window = windows_seen - 1; window >= first; window--)
            if (window_cycles[window % WINDOW_LOG] == REFINE_CYCLES)
                check_count = window_count[window % WINDOW_LOG];
        verify(seen, "no lock within 10 us", reason);
        verify($realtime - start_ns <= RELOCK_LIMIT_NS,
               $sformatf("relock took %.2f us", ($realtime - start_ns) / 1000.0), reason);
        verify(calibrations == cal_before, "the check failed a band that still locks", reason);
        $display("# stored_band_drift: ring scale %.4f, relock %.2f us, check count %0d against 512",
                 dut.ring.freq_scale, ($realtime - start_ns) / 1000.0, check_count);
        check_locked(3, reason);

        // back to the band's own frequency
        dut.ring.freq_scale = 1.0;
        wait_unlock(200, seen);
        wait_lock(4000, seen);
        verify(seen, "no lock after the drift was undone", reason);
        write_register(4'd1, 16'h0002);
        report("stored_band_drift", reason);
    endtask

    // ========================================================================
    // Lock detector at the edges of its window
    // ========================================================================
    // The gate opens or shuts offset div4_clk periods later than the other
    // end, half a period off the edges, so a locked window counts exactly
    // 32 M + offset. One off must lock and two off must not.
    task automatic lock_window_edge(input int offset);
        string reason   = "";
        string name     = $sformatf("lock_window_plus%0d", offset);
        int    target   = LOCK_CYCLES * 8;
        real   period_s = 1.0 / (8 * 100.0e6);
        bit    seen;
        bit    locked   = 1'b0;
        int    first;
        int    index;
        int    at_offset = 0;
        int    windows   = 0;
        real   start_ns;

        if (offset < 0)
            name = $sformatf("lock_window_minus%0d", -offset);
        write_register(4'd0, control_word(2, 1'b0));
        wait_unlock(10, seen);
        wait_lock(1000, seen);
        verify(seen, "no lock in mode 2 ahead of the change", reason);

        dut.div58.gate_open_delay_s  = period_s * (0.5 + (offset < 0 ? -offset : 0));
        dut.div58.gate_close_delay_s = period_s * (0.5 + (offset > 0 ? offset : 0));
        write_register(4'd0, control_word(3, 1'b0));
        start_ns = $realtime;
        first    = windows_seen;
        wait_unlock(10, seen);

        if (magnitude(offset) == 1) begin
            wait_lock(1000, seen);
            verify(seen, "no lock with the count one off its target", reason);
            verify($realtime - start_ns <= RELOCK_LIMIT_NS,
                   $sformatf("relock took %.2f us", ($realtime - start_ns) / 1000.0), reason);
            index = (windows_seen - 1) % WINDOW_LOG;
            verify(window_cycles[index] == LOCK_CYCLES && window_count[index] == target + offset,
                   $sformatf("the window that locked counted %0d, not %0d", window_count[index],
                             target + offset), reason);
        end else begin
            for (int cycle = 0; cycle < 600; cycle++) begin
                @(posedge tick);
                locked |= lock === 1'b1;
            end
            verify(!locked, "lock declared with the count two off its target", reason);

            // the loop itself has settled, so its last windows count two off
            for (int window = windows_seen - 5; window < windows_seen; window++) begin
                index = window % WINDOW_LOG;
                windows++;
                if (window >= first && window_cycles[index] == LOCK_CYCLES
                    && window_count[index] == target + offset)
                    at_offset++;
            end
            verify(at_offset == windows, $sformatf("%0d of the last %0d windows counted %0d", at_offset,
                                                   windows, target + offset), reason);
        end
        $display("# %s: last window %0d against %0d", name,
                 window_count[(windows_seen - 1) % WINDOW_LOG], target);

        default_hooks();
        wait_lock(1000, seen);
        verify(seen, "no lock after the gate delays were restored", reason);
        check_locked(3, reason);
        report(name, reason);
    endtask

    // ========================================================================
    // Calibrations that cannot succeed
    // ========================================================================
    task automatic cal_fail(input string name, input real freq_scale, input real gain_scale);
        string       reason = "";
        bit          locked = 1'b0;
        int          index;
        int          dcount = 0;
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

        // a calibration that reached its taps leaves their difference
        index = (windows_seen - 1) % WINDOW_LOG;
        if (windows_seen - cal_first_window == 9 && window_psel[index] == 2)
            dcount = window_count[index] - window_count[(windows_seen - 2) % WINDOW_LOG];

        read_register(4'd1, data);
        verify(dut.ctrl.state == STATE_FAIL, "the sequencer did not stop in its failed state", reason);
        verify(data[STATUS_CAL_FAIL], "cal_fail not set", reason);
        verify(!data[STATUS_CAL_DONE], "cal_done set", reason);
        verify(data[7:5] == 3'd6, $sformatf("status %h, state field not failed", data), reason);
        verify(dut.cp_en === 1'b0 && dut.pfd_en === 1'b0, "pump or detector enabled", reason);
        verify(!locked, "lock rose", reason);
        read_register(4'd4, data);
        verify(data == dcount, $sformatf("kvco register reads %0d, the taps counted %0d", data, dcount),
               reason);
        read_register(4'd11, data);
        verify(!data[15], "code of mode 3 valid after the failure", reason);
        $display("# %s: kvco count %0d, band %0d", name, dut.ctrl.kvco_count, dut.band);
        report(name, reason);
        default_hooks();
    endtask

    // ========================================================================
    // Stale stored codes
    // ========================================================================
    // Codes of mode 3 are stored, the ring drifts while mode 2 runs, and the
    // return to mode 3 must drop the stale codes at its check and calibrate
    // once, without waiting for the acquisition time-out.
    task automatic stale_codes(input real freq_scale);
        string       reason = "";
        bit          seen;
        bit          locked = 1'b0;
        int          cal_before;
        int          acquisitions_before;
        real         start_ns;
        logic [15:0] data;

        write_register(4'd0, control_word(2, 1'b0));
        wait_lock(1000, seen);
        verify(seen, "mode 2 did not lock before the drift", reason);
        dut.ring.freq_scale = freq_scale;
        repeat (10) @(posedge tick);
        wait_lock(4000, seen);
        repeat (100) @(posedge tick);
        cal_before          = calibrations;
        acquisitions_before = acquisitions;

        write_register(4'd0, control_word(3, 1'b0));
        start_ns = $realtime;
        wait_unlock(10, seen);
        verify(seen, "lock did not fall on the mode change", reason);
        for (int cycle = 0; cycle < 4000 && !(dut.ctrl.state == STATE_CAL); cycle++) begin
            @(posedge tick);
            locked |= lock === 1'b1;
        end
        verify(!locked, "locked on the stale codes", reason);
        verify(cal_begin_ns - start_ns <= CHECK_LIMIT_NS && acquisitions == acquisitions_before,
               $sformatf("calibration began %.2f us after the mode change, after %0d acquisitions",
                         (cal_begin_ns - start_ns) / 1000.0, acquisitions - acquisitions_before),
               reason);
        repeat (3) @(posedge tick);
        read_register(4'd11, data);
        verify(data[15] === 1'b0, "valid bit of mode 3 not cleared by the check", reason);
        wait_lock(4000, seen);

        verify(seen, "no lock after the new calibration", reason);
        verify(calibrations - cal_before == 1,
               $sformatf("%0d calibrations, not 1", calibrations - cal_before), reason);
        $display("# stale_codes: lock %.2f us after the mode change", ($realtime - start_ns) / 1000.0);
        check_locked(3, reason);
        check_calibration("stale_codes", 3, reason);
        report("stale_codes", reason);
    endtask

    // A drift during the acquisition that follows a fresh calibration is a
    // second failure. It must end in cal_fail, with nothing stored.
    task automatic stale_after_calibration(input real freq_scale);
        string       reason = "";
        bit          seen;
        bit          locked = 1'b0;
        logic [15:0] data;

        write_register(4'd0, {11'd0, 1'b0, 1'b1, 2'd3, 1'b1});
        wait_state(STATE_CAL, 100, seen);
        verify(seen, "cal_start did not start a calibration", reason);
        repeat (3) @(posedge tick);
        read_register(4'd11, data);
        verify(!data[15], "valid bit of mode 3 kept through its calibration", reason);
        wait_state(STATE_ACQUIRE, 3000, seen);
        dut.ring.freq_scale = freq_scale;
        for (int cycle = 0; cycle < 3000 && dut.ctrl.state != STATE_FAIL; cycle++) begin
            @(posedge tick);
            locked |= lock === 1'b1;
        end

        read_register(4'd1, data);
        verify(dut.ctrl.state == STATE_FAIL, "no failure after the acquisition time-out", reason);
        verify(data[STATUS_CAL_FAIL], "cal_fail not set", reason);
        verify(!data[STATUS_CAL_DONE], $sformatf("status %h, cal_done set with cal_fail", data), reason);
        verify(!locked, "lock rose", reason);
        verify(dut.cp_en === 1'b0, "pump enabled after the failure", reason);
        read_register(4'd11, data);
        verify(!data[15], $sformatf("code of mode 3 reads %h, valid without a lock", data), reason);
        report("stale_after_calibration", reason);
    endtask

    // A mode change while a calibration counts leaves for the new mode's
    // stored codes. The interrupted mode has none left and is calibrated on
    // its return.
    task automatic calibration_interrupted;
        string       reason = "";
        bit          seen;
        real         start_ns;
        int          cal_before;
        logic [15:0] data;

        write_register(4'd0, {11'd0, 1'b0, 1'b1, 2'd3, 1'b1});
        wait_state(STATE_CAL, 100, seen);
        verify(seen, "cal_start did not start a calibration", reason);
        repeat (60) @(posedge tick);
        for (int cycle = 0; cycle < 100 && dut.cnt_en !== 1'b1; cycle++)
            @(posedge tick);
        verify(dut.cnt_en === 1'b1, "no band search count running", reason);
        cal_before = calibrations;

        write_register(4'd0, control_word(2, 1'b0));
        start_ns = $realtime;
        wait_lock(1000, seen);
        verify(seen, "no lock in mode 2 within 10 us", reason);
        verify($realtime - start_ns <= RELOCK_LIMIT_NS,
               $sformatf("relock took %.2f us", ($realtime - start_ns) / 1000.0), reason);
        verify(calibrations == cal_before, "a calibration ran in mode 2", reason);
        check_locked(2, reason);
        read_register(4'd11, data);
        verify(!data[15], "code of mode 3 valid after its calibration was cut short", reason);

        write_register(4'd0, control_word(3, 1'b0));
        wait_lock(3000, seen);
        verify(seen, "no lock in mode 3 within 30 us", reason);
        verify(calibrations - cal_before == 1,
               $sformatf("%0d calibrations on the return to mode 3, not 1", calibrations - cal_before),
               reason);
        check_locked(3, reason);
        check_calibration("calibration_interrupted", 3, reason);
        report("calibration_interrupted", reason);
    endtask

    // ========================================================================
    // Enable written 0 and 1 again
    // ========================================================================
    // The valid bits outlast the disable. A good band relocks on its codes,
    // and one that drifted while the PLL was off is calibrated at its check,
    // inside the cold start's limit.
    task automatic reenable;
        string reason = "";
        string name;
        bit    seen;
        real   start_ns;
        int    cal_before;
        int    acquisitions_before;

        hard_reset();
        write_register(4'd0, control_word(3, 1'b0));
        wait_lock(3000, seen);
        verify(seen, "no cold start ahead of the disable", reason);

        for (int step = 0; step < 2; step++) begin
            name = step == 0 ? "reenable_stored" : "reenable_stale";
            write_register(4'd0, control_word(3, 1'b0) & ~16'h0001);
            repeat (200) @(posedge tick);
            verify(dut.ready === 1'b0 && dut.vco_en === 1'b0, "bias or ring still on after the disable",
                   reason);
            if (step == 1)
                dut.ring.freq_scale = 0.94;
            cal_before          = calibrations;
            acquisitions_before = acquisitions;
            write_register(4'd0, control_word(3, 1'b0));
            start_ns = $realtime;
            wait_lock(3000, seen);

            verify(seen, "no lock within 30 us of the enable write", reason);
            verify($realtime - start_ns <= COLD_START_LIMIT_NS,
                   $sformatf("lock %.2f us after the enable write", ($realtime - start_ns) / 1000.0),
                   reason);
            if (step == 0) begin
                verify(calibrations == cal_before, "a calibration ran on good stored codes", reason);
            end else begin
                verify(calibrations - cal_before == 1,
                       $sformatf("%0d calibrations, not 1", calibrations - cal_before), reason);
                verify(cal_begin_ns - start_ns <= CHECK_LIMIT_NS
                       && acquisitions == acquisitions_before + 1,
                       $sformatf("calibration began %.2f us after the enable write",
                                 (cal_begin_ns - start_ns) / 1000.0), reason);
            end
            $display("# %s: lock %.2f us after the enable write", name, ($realtime - start_ns) / 1000.0);
            check_locked(3, reason);
            if (step == 1)
                check_calibration(name, 3, reason);
            report(name, reason);
            reason = "";
        end
        default_hooks();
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
            verify(seen, $sformatf("no lock in mode %0d (last count %0d)", step == 0 ? 2 : 3,
                                   dut.ctrl.last_count), reason);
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

        verify(lor === 1'b1, "lor did not rise", reason);
        verify(lock === 1'b0, "lock still high", reason);
        verify(lock_fall_ns >= 0.0 && lock_fall_ns - lor_rise_ns <= LOCK_FALL_NS,
               "lock did not fall with lor", reason);
        verify(drift <= drift_limit && -drift <= drift_limit,
               $sformatf("filter moved %.1f mV, limit %.1f mV", drift * 1.0e3, drift_limit * 1.0e3),
               reason);
        $display("# loss_of_reference: lor %.1f ns after the last ref_clk edge, filter moved %.1f mV",
                 lor_rise_ns - ref_edge_ns, drift * 1.0e3);

        // the reference returns
        repeat (50) @(posedge tick);
        ref_running = 1'b1;
        wait_lock(1000, seen);
        verify(seen, "no relock within 10 us of the reference's return", reason);
        verify(calibrations == cal_before, "a calibration ran", reason);
        check_locked(3, reason);
        verify(lor === 1'b1, "lor not sticky", reason);
        report("loss_of_reference", reason);
    endtask

    // lor counted in fb_clk edges from the last reference edge, watched
    // separately so a late flag is reported with its count
    task automatic loss_of_reference_count;
        string reason = "";
        bit    seen;
        int    edges;

        write_register(4'd1, 16'h0004);
        verify(lor === 1'b0, "lor not cleared before the stop", reason);
        @(posedge ref_in);
        ref_running = 1'b0;
        #1;

        // the stop falls half a reference period after the last ref_clk edge
        edges = fb_edges - (fb_edge_ns > ref_edge_ns ? 1 : 0);
        for (int cycle = 0; cycle < 2000 && lor !== 1'b1; cycle++)
            @(posedge tick);
        edges = lor_rise_edges - edges;
        verify(lor === 1'b1, "lor did not rise", reason);
        verify(edges <= LOR_EDGE_LIMIT + LOR_EDGE_MARGIN, $sformatf("lor after %0d fb_clk edges", edges),
               reason);
        verify(edges >= LOR_EDGE_LIMIT - 1, $sformatf("lor after only %0d fb_clk edges", edges), reason);
        verify(lock === 1'b0, "lock still high at lor", reason);
        $display("# loss_of_reference_count: lor after %0d fb_clk edges", edges);
        ref_running = 1'b1;
        wait_lock(1000, seen);
        verify(seen, "no relock after the reference's return", reason);
        report("loss_of_reference_count", reason);
    endtask

    // Outage of 5 us with the sequencer stopped in the bias wait or in an
    // acquisition. lor must rise from fb_clk alone, vctrl must stay inside
    // its window, and the loop must relock on its codes once the reference
    // returns, with lor still set.
    task automatic reference_outage(input bit in_bias_wait);
        string       reason = "";
        string       name = in_bias_wait ? "lor_bias_wait" : "lor_acquisition";
        int          mode = in_bias_wait ? 3 : 2;
        real         capacity = dut.params.lpf_c1 + dut.params.lpf_c2;
        real         window_low = VCTRL_MARGIN;
        real         window_high = dut.params.vdda - VCTRL_MARGIN;
        bit          seen;
        bit          locked = 1'b0;
        int          cal_before;
        int          edges = 0;
        real         start_ns;
        real         level_before;
        real         drift;
        real         drift_limit = 0.0;
        logic [15:0] data;

        write_register(4'd0, control_word(3, 1'b0));
        wait_lock(1000, seen);
        verify(seen, "not locked in mode 3 at the start", reason);
        write_register(4'd1, 16'h0004);
        verify(lor === 1'b0, "lor not cleared before the stop", reason);
        cal_before = calibrations;

        if (in_bias_wait) begin
            write_register(4'd0, control_word(3, 1'b0) & ~16'h0001);
            repeat (200) @(posedge tick);
            write_register(4'd0, control_word(3, 1'b0));
            repeat (30) @(posedge tick);
            verify(dut.ctrl.state == STATE_BIAS && dut.ready === 1'b0,
                   "not waiting for the bias at the stop", reason);
        end else begin
            write_register(4'd0, control_word(2, 1'b0));
            wait_state(STATE_ACQUIRE, 300, seen);
            verify(seen, "no acquisition after the mode change", reason);
            repeat (20) @(posedge tick);
        end

        @(posedge ref_in);
        ref_running    = 1'b0;
        start_ns       = $realtime;
        lor_rise_ns    = -1.0;
        level_before   = filter_level();
        vctrl_low      = dut.vctrl;
        vctrl_high     = dut.vctrl;
        vctrl_watching = 1'b1;
        if (!in_bias_wait)
            drift_limit = 1.1 * dut.params.icp_dn[dut.icp] * (fb_period_ns > 10.0 ? fb_period_ns : 10.0)
                          * 1.0e-9 / capacity;
        #1;

        // fb_clk edges without a reference edge, from the stop or from ready
        if (in_bias_wait) begin
            for (int cycle = 0; cycle < 300 && dut.ready !== 1'b1; cycle++)
                @(posedge tick);
            edges = fb_edges;
        end else begin
            edges = fb_edges - (fb_edge_ns > ref_edge_ns ? 1 : 0);
        end
        for (int cycle = 0; cycle < 2000 && lor !== 1'b1; cycle++)
            @(posedge tick);
        edges = lor_rise_edges - edges;
        verify(lor === 1'b1, "lor did not rise", reason);
        verify(edges <= LOR_EDGE_LIMIT + LOR_EDGE_MARGIN, $sformatf("lor after %0d fb_clk edges", edges),
               reason);

        while ($realtime - start_ns < 5000.0) begin
            @(posedge tick);
            locked |= lock === 1'b1;
        end
        vctrl_watching = 1'b0;
        drift          = filter_level() - level_before;
        verify(!locked && lock === 1'b0, "lock high during the outage", reason);
        verify(lor === 1'b1, "lor pin fell during the outage", reason);
        verify(vctrl_low >= window_low && vctrl_high <= window_high,
               $sformatf("vctrl ran from %.3f to %.3f V, outside %.1f to %.1f V", vctrl_low, vctrl_high,
                         window_low, window_high), reason);
        if (!in_bias_wait)
            verify(drift <= drift_limit && -drift <= drift_limit,
                   $sformatf("filter moved %.1f mV, limit %.1f mV", drift * 1.0e3, drift_limit * 1.0e3),
                   reason);
        if (lor_rise_ns >= 0.0)
            $display("# %s: lor %.1f ns after the stop, %0d fb_clk edges", name, lor_rise_ns - start_ns,
                     edges);
        $display("# %s: vctrl %.3f to %.3f V over the outage, filter moved %.1f mV", name, vctrl_low,
                 vctrl_high, drift * 1.0e3);

        // the reference returns
        ref_running = 1'b1;
        start_ns    = $realtime;
        wait_lock(1000, seen);
        verify(seen, "no relock within 10 us of the reference's return", reason);
        verify(calibrations == cal_before, "a calibration ran", reason);
        $display("# %s: relock %.2f us after the reference's return", name,
                 ($realtime - start_ns) / 1000.0);
        check_locked(mode, reason);
        read_register(4'd1, data);
        verify(data[STATUS_LOR] && lor === 1'b1 && lock === 1'b1,
               $sformatf("status %h, lor pin %b in lock after the outage", data, lor), reason);
        write_register(4'd1, 16'h0004);
        read_register(4'd1, data);
        verify(!data[STATUS_LOR] && lor === 1'b0, "lor not cleared after the outage", reason);
        if (mode != 3) begin
            write_register(4'd0, control_word(3, 1'b0));
            wait_unlock(10, seen);
            wait_lock(1000, seen);
            verify(seen, "no lock in mode 3 after the case", reason);
        end
        report(name, reason);
    endtask

    // ========================================================================
    // Loss of lock
    // ========================================================================
    // A step of the ring's frequency throws the phase error out of the lock
    // window for many cycles. The recalibration runs with a trim constant
    // of its own, which the computed code must follow.
    task automatic loss_of_lock(input bit recal_on_lol, input real freq_scale);
        string       reason = "";
        string       name = recal_on_lol ? "loss_of_lock_recal" : "loss_of_lock_hold";
        bit          seen;
        int          cal_before;
        logic [15:0] data;

        write_register(4'd0, control_word(3, recal_on_lol));
        write_register(4'd1, 16'h0002);
        if (recal_on_lol)
            write_register(4'd6, 16'd780);
        wait_lock(10, seen);
        verify(seen, "not locked at the start", reason);
        cal_before = calibrations;
        dut.ring.freq_scale = freq_scale;
        wait_unlock(200, seen);
        verify(seen, "lock did not fall", reason);
        read_register(4'd1, data);
        verify(data[STATUS_LOL], "lol not set", reason);
        wait_lock(4000, seen);
        verify(seen, "no relock", reason);
        if (recal_on_lol)
            verify(calibrations - cal_before == 1,
                   $sformatf("%0d calibrations with recal_on_lol set", calibrations - cal_before),
                   reason);
        else
            verify(calibrations == cal_before, "a calibration ran with recal_on_lol clear", reason);
        check_locked(3, reason);
        if (recal_on_lol) begin
            check_calibration(name, 3, reason);
            write_register(4'd6, KTRIM_RESET);
        end
        read_register(4'd1, data);
        verify(data[STATUS_LOL], "lol not sticky", reason);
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
        verify(value === expected, $sformatf("register %0d reads %h after writing %h, not %h", address,
                                             value, data, expected), reason);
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
        verify(value === kvco, "kvco register written", reason);
        for (int address = 12; address < 16; address++) begin
            write_register(4'(address), 16'hFFFF);
            read_register(4'(address), value);
            verify(value === 16'h0000, $sformatf("unused address %0d reads %h", address, value), reason);
        end
        write_register(4'd7, 16'hFFFF);
        read_register(4'd7, value);
        verify(value === 16'h0000, $sformatf("unused address 7 reads %h", value), reason);
        verify(lock === 1'b1, "lock lost during register access", reason);
        check_status_locked(3, reason);
        check_count_register(reason);
        report("registers_rw", reason);
    endtask

    // lol and lor are both set by the cases before this one
    task automatic registers_w1c;
        string       reason = "";
        logic [15:0] value;

        read_register(4'd1, value);
        verify(value[STATUS_LOL] && value[STATUS_LOR],
               $sformatf("status %h, lol and lor not both set", value), reason);
        write_register(4'd1, 16'hFFF9);
        read_register(4'd1, value);
        verify(value[STATUS_LOL] && value[STATUS_LOR], "a write of 0 cleared lol or lor", reason);
        write_register(4'd1, 16'h0002);
        read_register(4'd1, value);
        verify(!value[STATUS_LOL] && value[STATUS_LOR], $sformatf("status %h after clearing lol", value),
               reason);
        write_register(4'd1, 16'h0004);
        read_register(4'd1, value);
        verify(!value[STATUS_LOL] && !value[STATUS_LOR], $sformatf("status %h after clearing lor", value),
               reason);
        verify(lor === 1'b0 && value[STATUS_LOCK], "lor pin high or lock bit low after clearing", reason);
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
        logic [15:0] value;
        bit          seen;

        write_register(4'd3, {8'd0, 1'b1, 1'b0, forced_icp});
        repeat (3) @(posedge tick);
        verify(dut.cp.icp === forced_icp,
               $sformatf("pump sees icp %0d, not the override %0d", dut.cp.icp, forced_icp), reason);
        read_register(4'd3, value);
        verify(value == {8'd0, 1'b1, 1'b0, forced_icp}, $sformatf("icp register reads %h", value),
               reason);
        write_register(4'd3, {10'd0, forced_icp});
        repeat (3) @(posedge tick);
        verify(dut.cp.icp === icp_code, "pump code not restored", reason);

        write_register(4'd2, {8'd0, 1'b1, 2'b00, forced_band});
        repeat (3) @(posedge tick);
        verify(dut.ring.band_now == forced_band,
               $sformatf("ring sees band %0d, not the override %0d", dut.ring.band_now, forced_band),
               reason);
        read_register(4'd2, value);
        verify(value == {8'd0, 1'b1, 2'b00, forced_band}, $sformatf("band register reads %h", value),
               reason);
        write_register(4'd2, {11'd0, forced_band});
        repeat (3) @(posedge tick);
        verify(dut.ring.band_now == band_code, "ring band not restored", reason);

        // the band override threw the loop out of lock
        wait_lock(1000, seen);
        verify(seen, "no relock after the overrides", reason);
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
        verify(dut.ctrl.state == STATE_BIAS, "the sequencer left its bias wait without ready", reason);
        verify(dut.vco_en === 1'b0 && dut.preset_en === 1'b0, "ring or preset enabled before ready",
               reason);

        dut.bias.supply_low = 1'b0;
        release_ns = $realtime;
        wait_lock(3000, seen);
        verify(seen, "no lock within 30 us of the supply's return", reason);
        verify($realtime - release_ns <= COLD_START_LIMIT_NS,
               $sformatf("lock %.2f us after the supply's return", ($realtime - release_ns) / 1000.0),
               reason);
        verify(calibrations == 1, $sformatf("%0d calibrations, not 1", calibrations), reason);
        check_locked(1, reason);
        check_calibration("late_ready", 1, reason);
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
        verify(seen, "lock did not fall with ready", reason);
        repeat (100) @(posedge tick);
        for (int mode = 0; mode < 4; mode++) begin
            read_register(4'(8 + mode), data);
            verify(!data[15], $sformatf("valid bit of mode %0d kept", mode), reason);
        end

        dut.bias.supply_low = 1'b0;
        wait_lock(3000, seen);
        verify(seen, "no lock after ready returned", reason);
        verify(calibrations - cal_before == 1,
               $sformatf("%0d calibrations, not 1", calibrations - cal_before), reason);
        check_locked(1, reason);
        check_calibration("ready_drop", 1, reason);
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
        cases_run     = 0;
        checks_made   = 0;
        calibrations  = 0;
        acquisitions  = 0;
        ktrim_value   = KTRIM_RESET;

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
        lock_window_edge(1);
        lock_window_edge(-1);
        lock_window_edge(2);
        lock_window_edge(-2);

        reference_outage(1'b1);
        reference_outage(1'b0);
        loss_of_reference();
        loss_of_reference_count();
        loss_of_lock(1'b0, 0.97);
        registers_w1c();
        loss_of_lock(1'b1, 1.0);
        calibration_interrupted();

        stored_band_drift();
        stale_codes(0.94);
        stale_after_calibration(1.0);
        reenable();

        cal_fail("cal_fail_band", 0.6, 1.0);
        cal_fail("cal_fail_kvco", 1.0, 0.1);

        late_ready();
        ready_drop();

        report("modulus_changes", modulus_failures == 0 ? "" :
               $sformatf("%0d modulus changes with the detector running", modulus_failures));

        model_failures = dut.assert_failures;
        $display("# cases run = %0d, checks made = %0d", cases_run, checks_made);
        $display("# model assertion failures = %0d", model_failures);
        $display("logic.failures = %0d", case_failures + model_failures);
        $finish;
    end

endmodule
