// ============================================================================
// hoarlo_ctrl.sv   Start-up, calibration and lock control
// ============================================================================
`timescale 1ns / 1ps

module hoarlo_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic        ready,
    input  logic        pfd_wide,
    input  logic        fb_clk,
    input  logic [3:0]  cnt_q,
    output logic        pll_en,
    output logic        vco_en,
    output logic        drv_en,
    output logic [4:0]  band,
    output logic [5:0]  icp,
    output logic [1:0]  mod,
    output logic        cp_en,
    output logic        pfd_en,
    output logic        guard_en,
    output logic        preset_en,
    output logic [1:0]  psel,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        lock,
    output logic        lor
);

    // ========================================================================
    // Constants
    // ========================================================================
    localparam logic [9:0]  RING_SETTLE_CYCLES = 10'd4;
    localparam logic [9:0]  RELOAD_CYCLES      = 10'd22;
    localparam logic [9:0]  PRESET_CYCLES      = 10'd30;
    localparam logic [9:0]  ACQUIRE_CYCLES     = 10'd1000;
    localparam logic [8:0]  SEARCH_WINDOW      = 9'd32;
    localparam logic [8:0]  REFINE_WINDOW      = 9'd64;
    localparam logic [8:0]  KVCO_WINDOW        = 9'd500;
    localparam logic [8:0]  LOCK_WINDOW        = 9'd32;
    localparam logic [8:0]  CHECK_WINDOW       = 9'd64;
    localparam logic [15:0] KTRIM_RESET        = 16'd700;

    // Largest count error of the stored band check over CHECK_WINDOW, modes 0
    // to 3. The band step in percent grows with the frequency, so the
    // tolerance is 0.625% of the count for each unit of M, about one band
    // step (3.1% in mode 0, 5.1% in mode 3).
    localparam logic [7:0]  CHECK_TOLERANCE_0  = 8'd10;
    localparam logic [7:0]  CHECK_TOLERANCE_1  = 8'd14;
    localparam logic [7:0]  CHECK_TOLERANCE_2  = 8'd20;
    localparam logic [7:0]  CHECK_TOLERANCE_3  = 8'd26;

    localparam logic [1:0]  TAP_MID  = 2'b00;
    localparam logic [1:0]  TAP_LOW  = 2'b01;
    localparam logic [1:0]  TAP_HIGH = 2'b10;

    typedef enum logic [3:0] {
        S_OFF     = 4'd0,
        S_BIAS    = 4'd1,
        S_RELOAD  = 4'd2,
        S_CAL     = 4'd3,
        S_SEARCH  = 4'd4,
        S_REFINE  = 4'd5,
        S_KVCO    = 4'd6,
        S_TRIM    = 4'd7,
        S_ACQUIRE = 4'd8,
        S_LOCKED  = 4'd9,
        S_FAIL    = 4'd10,
        S_REFLOST = 4'd11,
        S_CHECK   = 4'd12
    } state_t;

    // ========================================================================
    // Synchronisers
    // ========================================================================
    logic ready_sync;
    logic ready_last;
    logic lost;
    logic lost_sync;
    logic wide_meta;
    logic wide_sync;

    hoarlo_sync ready_synchroniser (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .data      (ready),
        .data_sync (ready_sync)
    );

    hoarlo_sync lost_synchroniser (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .data      (lost),
        .data_sync (lost_sync)
    );

    // pfd_wide changes just after the later of the two clock edges, which in
    // lock is next to the rising ref_clk edge, so its first stage samples on
    // the falling edge, half a period away from those changes.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            wide_meta <= 1'b0;
        else
            wide_meta <= pfd_wide;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            wide_sync <= 1'b0;
        else
            wide_sync <= wide_meta;
    end

    // ========================================================================
    // Reference watch
    // ========================================================================
    hoarlo_refwatch reference_watch (
        .ref_clk (ref_clk),
        .fb_clk  (fb_clk),
        .rst_n   (rst_n),
        .seen    (lost_sync),
        .lost    (lost)
    );

    // ========================================================================
    // Registers
    // ========================================================================
    logic             enable;
    logic [1:0]       mode;
    logic             cal_pending;
    logic             recal_on_lol;
    logic [4:0]       band_reg;
    logic             band_override;
    logic [5:0]       icp_reg;
    logic             icp_override;
    logic [15:0]      ktrim;
    logic [15:0]      kvco_count;
    logic [15:0]      last_count;
    logic [3:0][4:0]  code_band;
    logic [3:0][5:0]  code_icp;
    logic [3:0]       code_valid;
    logic             lock_q;
    logic             lol;
    logic             lor_sticky;
    logic             cal_done;
    logic             cal_fail;
    logic [1:0]       code_index;

    // sequencer events into the registers
    logic             event_cal_begin;
    logic             event_cal_done;
    logic             event_cal_fail;
    logic             event_store;
    logic             event_kvco;
    logic             event_lol;
    logic [15:0]      kvco_value;

    state_t           state;
    logic [1:0]       active_mode;
    logic [4:0]       band_code;
    logic [5:0]       icp_code;
    logic [2:0]       status_state;

    logic             meas_done;
    logic [15:0]      meas_count;

    assign code_index = reg_addr[1:0];

    // Host writes come first, so an event of the sequencer in the same cycle
    // wins (a sticky bit set then is never lost to its write-1-to-clear).
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            mode          <= 2'd0;
            cal_pending   <= 1'b0;
            recal_on_lol  <= 1'b0;
            band_reg      <= '0;
            band_override <= 1'b0;
            icp_reg       <= '0;
            icp_override  <= 1'b0;
            ktrim         <= KTRIM_RESET;
            kvco_count    <= '0;
            last_count    <= '0;
            code_band     <= '0;
            code_icp      <= '0;
            code_valid    <= '0;
            lol           <= 1'b0;
            lor_sticky    <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            ready_last    <= 1'b0;
        end else begin
            ready_last <= ready_sync;

            // host writes
            if (reg_write) begin
                case (reg_addr)
                    4'd0: begin
                        enable       <= reg_wdata[0];
                        mode         <= reg_wdata[2:1];
                        recal_on_lol <= reg_wdata[4];
                        if (reg_wdata[3])
                            cal_pending <= 1'b1;
                    end
                    4'd1: begin
                        if (reg_wdata[1])
                            lol <= 1'b0;
                        if (reg_wdata[2])
                            lor_sticky <= 1'b0;
                    end
                    4'd2: begin
                        band_reg      <= reg_wdata[4:0];
                        band_override <= reg_wdata[7];
                    end
                    4'd3: begin
                        icp_reg      <= reg_wdata[5:0];
                        icp_override <= reg_wdata[7];
                    end
                    4'd6: ktrim <= reg_wdata;
                    4'd8, 4'd9, 4'd10, 4'd11: begin
                        code_band[code_index]  <= reg_wdata[4:0];
                        code_icp[code_index]   <= reg_wdata[13:8];
                        code_valid[code_index] <= reg_wdata[15];
                    end
                    default: ;
                endcase
            end

            // sequencer events
            if (meas_done)
                last_count <= meas_count;
            if (event_kvco)
                kvco_count <= kvco_value;
            // A calibration drops the mode's codes. New ones are stored only
            // once the loop has locked on them.
            if (event_cal_begin) begin
                cal_pending             <= 1'b0;
                cal_done                <= 1'b0;
                cal_fail                <= 1'b0;
                code_valid[active_mode] <= 1'b0;
            end
            if (event_cal_done)
                cal_done <= 1'b1;
            if (event_cal_fail)
                cal_fail <= 1'b1;
            if (event_lol)
                lol <= 1'b1;
            if (lost_sync)
                lor_sticky <= 1'b1;
            if (event_store) begin
                code_band[active_mode]  <= band_code;
                code_icp[active_mode]   <= icp_code;
                code_valid[active_mode] <= 1'b1;
            end

            // A bias fault while enabled may leave every stored code stale.
            // ready also falls after the host disables the PLL, and that
            // keeps the codes, because every start from stored codes checks
            // the band before it acquires.
            if (ready_last && !ready_sync && enable)
                code_valid <= '0;
        end
    end

    // Read data is combinational from reg_addr.
    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            4'd0: reg_rdata[4:0] = {recal_on_lol, cal_pending, mode, enable};
            4'd1: reg_rdata[7:0] = {status_state, cal_fail, cal_done, lor, lol, lock};
            4'd2: reg_rdata[7:0] = {band_override, 2'b00, band_reg};
            4'd3: reg_rdata[7:0] = {icp_override, 1'b0, icp_reg};
            4'd4: reg_rdata      = kvco_count;
            4'd5: reg_rdata      = last_count;
            4'd6: reg_rdata      = ktrim;
            4'd8, 4'd9, 4'd10, 4'd11:
                reg_rdata = {code_valid[code_index], 1'b0, code_icp[code_index],
                             3'b000, code_band[code_index]};
            default: ;
        endcase
    end

    // ========================================================================
    // Frequency counter, lock detector and trim divider
    // ========================================================================
    logic        meas_start;
    logic        meas_abort;
    logic [8:0]  meas_length;
    logic        meas_busy;
    logic [3:0]  modulus;
    logic [15:0] target;
    logic        loop_running;
    logic        lock_pass;
    logic        lock_lost;
    logic        divide_start;
    logic [19:0] divide_numerator;
    logic [15:0] divide_denominator;
    logic [19:0] quotient;
    logic        divide_busy;

    assign modulus = 4'd5 + {2'b00, active_mode};

    hoarlo_freqcount frequency_counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .start   (meas_start),
        .abort   (meas_abort),
        .length  (meas_length),
        .cnt_q   (cnt_q),
        .cnt_en  (cnt_en),
        .cnt_clr (cnt_clr),
        .busy    (meas_busy),
        .done    (meas_done),
        .count   (meas_count)
    );

    hoarlo_lockdet lock_detector (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .enable  (loop_running),
        .wide    (wide_sync),
        .gate    (cnt_en),
        .start   (meas_start),
        .done    (meas_done),
        .count   (meas_count),
        .target  (target),
        .pass    (lock_pass),
        .lost    (lock_lost)
    );

    hoarlo_divider trim_divider (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .quotient    (quotient),
        .busy        (divide_busy),
        .done        ()
    );

    // ========================================================================
    // Sequencer
    // ========================================================================
    logic [9:0]  timer;
    logic        measuring;
    logic        second_step;
    logic        fresh_cal;
    logic [4:0]  search_bit;
    logic [4:0]  search_code;
    logic [4:0]  search_kept;
    logic [4:0]  neighbour;
    logic [15:0] first_count;
    logic [15:0] first_error;
    logic [15:0] meas_error;
    logic [1:0]  tap;
    logic        reload_valid;
    logic        start_cal;
    logic        mode_change;
    logic        meas_ready;
    logic        counting;
    logic [9:0]  count_wait;
    logic [8:0]  count_window;
    logic        counted;
    logic [4:0]  refine_band;
    logic [15:0] refine_count;
    logic        refine_fail;
    logic [7:0]  check_tolerance;
    logic        check_pass;
    logic        ring_on;
    logic        preset_on;

    assign loop_running = state == S_ACQUIRE || state == S_LOCKED;
    assign meas_ready   = !meas_busy && !meas_start && !meas_done;

    assign target = state == S_REFINE || state == S_CHECK ? {6'd0, modulus, 6'd0}
                                                        : {7'd0, modulus, 5'd0};

    // a trial bit is kept while the band still counts at or above the target
    assign search_kept = meas_count >= target ? search_code : search_code & ~search_bit;
    assign neighbour   = band_code == 5'd31 ? 5'd30 : band_code + 5'd1;
    assign meas_error  = meas_count >= target ? meas_count - target : target - meas_count;
    assign mode_change = mode != active_mode
                      && !(state == S_RELOAD && timer <= 10'd1);
    assign start_cal   = cal_pending
                      && (state == S_ACQUIRE || state == S_LOCKED || state == S_FAIL);

    assign divide_numerator   = 20'(ktrim) * 20'(modulus) + 20'(kvco_value[15:1]);
    assign divide_denominator = kvco_value;

    // Every count of the band search and the Kvco step waits, then counts one
    // window. The taps wait longer than a band change, because the preset
    // moves vctrl and C1 by 0.35 V. The band check follows the reload's 22
    // cycles at vmid and counts at once.
    assign counting     = state == S_SEARCH || state == S_REFINE || state == S_KVCO
                       || state == S_CHECK;
    assign count_wait   = state == S_KVCO ? PRESET_CYCLES
                        : state == S_CHECK ? 10'd0 : RING_SETTLE_CYCLES;
    assign count_window = state == S_SEARCH ? SEARCH_WINDOW
                        : state == S_REFINE ? REFINE_WINDOW
                        : state == S_CHECK ? CHECK_WINDOW : KVCO_WINDOW;
    assign counted      = measuring && meas_done;

    // a kept end band that still misses the target fails the calibration
    assign refine_band  = meas_error < first_error ? band_code : search_code;
    assign refine_count = meas_error < first_error ? meas_count : first_count;
    assign refine_fail  = (refine_band == 5'd0 && refine_count < target)
                       || (refine_band == 5'd31 && refine_count > target);

    always_comb begin
        case (active_mode)
            2'd0:    check_tolerance = CHECK_TOLERANCE_0;
            2'd1:    check_tolerance = CHECK_TOLERANCE_1;
            2'd2:    check_tolerance = CHECK_TOLERANCE_2;
            default: check_tolerance = CHECK_TOLERANCE_3;
        endcase
    end

    assign check_pass   = meas_error <= {8'd0, check_tolerance};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= S_OFF;
            timer            <= '0;
            active_mode      <= 2'd0;
            band_code        <= '0;
            icp_code         <= '0;
            measuring        <= 1'b0;
            second_step      <= 1'b0;
            fresh_cal        <= 1'b0;
            search_bit       <= '0;
            search_code      <= '0;
            first_count      <= '0;
            first_error      <= '0;
            tap              <= TAP_MID;
            reload_valid     <= 1'b0;
            lock_q           <= 1'b0;
            kvco_value       <= '0;
            meas_start       <= 1'b0;
            meas_abort       <= 1'b0;
            meas_length      <= LOCK_WINDOW;
            divide_start     <= 1'b0;
            event_cal_begin  <= 1'b0;
            event_cal_done   <= 1'b0;
            event_cal_fail   <= 1'b0;
            event_store      <= 1'b0;
            event_kvco       <= 1'b0;
            event_lol        <= 1'b0;
        end else begin
            meas_start       <= 1'b0;
            meas_abort       <= 1'b0;
            divide_start     <= 1'b0;
            event_cal_begin  <= 1'b0;
            event_cal_done   <= 1'b0;
            event_cal_fail   <= 1'b0;
            event_store      <= 1'b0;
            event_kvco       <= 1'b0;
            event_lol        <= 1'b0;
            timer            <= timer + 1'b1;

            // ----------------------------------------------------------------
            // Exits that apply in every running state
            // ----------------------------------------------------------------
            if (!enable) begin
                state      <= S_OFF;
                lock_q     <= 1'b0;
                meas_abort <= 1'b1;
                measuring  <= 1'b0;
            end else if (state != S_OFF && state != S_BIAS && !ready_sync) begin
                state      <= S_BIAS;
                lock_q     <= 1'b0;
                meas_abort <= 1'b1;
                measuring  <= 1'b0;
            end else if (state != S_OFF && state != S_BIAS && state != S_REFLOST && lost_sync) begin
                state      <= S_REFLOST;
                lock_q     <= 1'b0;
                meas_abort <= 1'b1;
                measuring  <= 1'b0;
            end else if (state != S_OFF && state != S_BIAS && state != S_REFLOST && mode_change) begin
                state      <= S_RELOAD;
                timer      <= '0;
                lock_q     <= 1'b0;
                meas_abort <= 1'b1;
                measuring  <= 1'b0;
            end else if (start_cal) begin
                state           <= S_CAL;
                timer           <= '0;
                lock_q          <= 1'b0;
                meas_abort      <= 1'b1;
                measuring       <= 1'b0;
                event_cal_begin <= 1'b1;
            end else begin
                // count step of the band search and Kvco states
                if (counting && !measuring && timer == count_wait) begin
                    meas_start  <= 1'b1;
                    meas_length <= count_window;
                    measuring   <= 1'b1;
                end
                if (counting && counted) begin
                    measuring <= 1'b0;
                    timer     <= '0;
                end

                case (state)
                    S_OFF: begin
                        if (enable)
                            state <= S_BIAS;
                    end

                    S_BIAS: begin
                        if (ready_sync) begin
                            state <= S_RELOAD;
                            timer <= '0;
                        end
                    end

                    // --------------------------------------------------------
                    // Detector held, new modulus, stored codes, vmid preset
                    // --------------------------------------------------------
                    // The modulus moves two edges after pfd_en has fallen, and
                    // pfd_en rises again only after the preset, so the divider
                    // never changes modulus under a running detector.
                    S_REFLOST: begin
                        if (!lost_sync) begin
                            state <= S_RELOAD;
                            timer <= '0;
                        end
                    end

                    S_RELOAD: begin
                        if (timer == 10'd1)
                            active_mode <= mode;
                        if (timer == 10'd2) begin
                            reload_valid <= code_valid[active_mode];
                            band_code    <= code_band[active_mode];
                            icp_code     <= code_icp[active_mode];
                        end
                        if (timer == RELOAD_CYCLES) begin
                            timer <= '0;
                            if (reload_valid) begin
                                state <= S_CHECK;
                            end else begin
                                state           <= S_CAL;
                                event_cal_begin <= 1'b1;
                            end
                        end
                    end

                    // A stored band whose vmid count has moved by more than
                    // the tolerance is calibrated at once, rather than after
                    // the acquisition time-out.
                    S_CHECK: begin
                        if (counted) begin
                            if (check_pass) begin
                                state     <= S_ACQUIRE;
                                fresh_cal <= 1'b0;
                            end else begin
                                state           <= S_CAL;
                                event_cal_begin <= 1'b1;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // Calibration: vmid preset, band search, Kvco and trim
                    // --------------------------------------------------------
                    S_CAL: begin
                        tap <= TAP_MID;
                        if (timer == PRESET_CYCLES) begin
                            timer     <= '0;
                            measuring <= 1'b0;
                            if (band_override) begin
                                state       <= S_KVCO;
                                band_code   <= band_reg;
                                tap         <= TAP_LOW;
                                second_step <= 1'b0;
                            end else begin
                                state       <= S_SEARCH;
                                search_bit  <= 5'b10000;
                                search_code <= 5'b10000;
                                band_code   <= 5'b10000;
                            end
                        end
                    end

                    S_SEARCH: begin
                        if (counted) begin
                            if (search_bit == 5'b00001) begin
                                state       <= S_REFINE;
                                band_code   <= search_kept;
                                second_step <= 1'b0;
                            end else begin
                                search_bit  <= search_bit >> 1;
                                search_code <= search_kept | (search_bit >> 1);
                                band_code   <= search_kept | (search_bit >> 1);
                            end
                        end
                    end

                    // The chosen band and its neighbour across the target are
                    // counted over 64 cycles, and the nearer one is kept.
                    S_REFINE: begin
                        if (counted) begin
                            if (!second_step) begin
                                first_count <= meas_count;
                                first_error <= meas_error;
                                search_code <= band_code;
                                band_code   <= neighbour;
                                second_step <= 1'b1;
                            end else begin
                                second_step <= 1'b0;
                                band_code   <= refine_band;
                                if (refine_fail) begin
                                    state          <= S_FAIL;
                                    event_cal_fail <= 1'b1;
                                end else begin
                                    state <= S_KVCO;
                                    tap   <= TAP_LOW;
                                end
                            end
                        end
                    end

                    S_KVCO: begin
                        if (counted) begin
                            if (!second_step) begin
                                first_count <= meas_count;
                                tap         <= TAP_HIGH;
                                second_step <= 1'b1;
                            end else begin
                                second_step <= 1'b0;
                                tap         <= TAP_MID;
                                event_kvco  <= 1'b1;
                                if (meas_count > first_count) begin
                                    state        <= S_TRIM;
                                    kvco_value   <= meas_count - first_count;
                                    divide_start <= 1'b1;
                                end else begin
                                    state          <= S_FAIL;
                                    kvco_value     <= '0;
                                    event_cal_fail <= 1'b1;
                                end
                            end
                        end
                    end

                    // icp = round(ktrim * M / dcount); the divider runs while
                    // the preset brings vctrl back to vmid.
                    S_TRIM: begin
                        if (!divide_busy && !divide_start && timer >= RELOAD_CYCLES) begin
                            if (quotient == 20'd0 || quotient > 20'd63) begin
                                state          <= S_FAIL;
                                event_cal_fail <= 1'b1;
                            end else begin
                                state     <= S_ACQUIRE;
                                timer     <= '0;
                                icp_code  <= quotient[5:0];
                                fresh_cal <= 1'b1;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // Acquisition and lock
                    // --------------------------------------------------------
                    S_ACQUIRE: begin
                        if (meas_ready) begin
                            meas_start  <= 1'b1;
                            meas_length <= LOCK_WINDOW;
                        end
                        // codes of a fresh calibration are stored at its lock
                        if (lock_pass) begin
                            state          <= S_LOCKED;
                            lock_q         <= 1'b1;
                            fresh_cal      <= 1'b0;
                            event_store    <= fresh_cal;
                            event_cal_done <= fresh_cal;
                        end else if (timer == ACQUIRE_CYCLES) begin
                            // Stored codes that no longer lock are dropped and
                            // the mode is calibrated once. After a fresh
                            // calibration the failure is final.
                            meas_abort <= 1'b1;
                            timer      <= '0;
                            if (fresh_cal) begin
                                state          <= S_FAIL;
                                event_cal_fail <= 1'b1;
                            end else begin
                                state           <= S_CAL;
                                event_cal_begin <= 1'b1;
                            end
                        end
                    end

                    S_LOCKED: begin
                        timer <= '0;
                        if (meas_ready) begin
                            meas_start  <= 1'b1;
                            meas_length <= LOCK_WINDOW;
                        end
                        if (lock_lost) begin
                            lock_q    <= 1'b0;
                            event_lol <= 1'b1;
                            if (recal_on_lol) begin
                                state           <= S_CAL;
                                meas_abort      <= 1'b1;
                                event_cal_begin <= 1'b1;
                            end else begin
                                state <= S_ACQUIRE;
                            end
                        end
                    end

                    S_FAIL: ;

                    default: state <= S_OFF;
                endcase
            end
        end
    end

    // ========================================================================
    // Outputs
    // ========================================================================
    always_comb begin
        case (state)
            S_OFF:                              status_state = 3'd0;
            S_BIAS:                             status_state = 3'd1;
            S_RELOAD, S_CHECK:                  status_state = 3'd2;
            S_CAL, S_SEARCH, S_REFINE, S_KVCO,
            S_TRIM:                             status_state = 3'd3;
            S_ACQUIRE:                          status_state = 3'd4;
            S_LOCKED:                           status_state = 3'd5;
            S_FAIL:                             status_state = 3'd6;
            default:                            status_state = 3'd7;
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pll_en    <= 1'b0;
            ring_on   <= 1'b0;
            drv_en    <= 1'b0;
            preset_on <= 1'b0;
            psel      <= TAP_MID;
            pfd_en    <= 1'b0;
            cp_en     <= 1'b0;
            guard_en  <= 1'b0;
            mod       <= 2'd0;
            band      <= '0;
            icp       <= '0;
        end else begin
            pll_en    <= state != S_OFF;
            ring_on   <= state != S_OFF;
            drv_en    <= state != S_OFF && state != S_BIAS;
            preset_on <= state != S_OFF && !loop_running;
            psel      <= state == S_KVCO ? tap : TAP_MID;
            pfd_en    <= loop_running;
            cp_en     <= loop_running;
            guard_en  <= loop_running;
            mod       <= active_mode;
            band      <= band_override ? band_reg : band_code;
            icp       <= icp_override ? icp_reg : icp_code;
        end
    end

    // The ring and the vmid preset start from ready itself rather than from
    // the sequencer, which stops with ref_clk. fb_clk then runs from the end
    // of the bias wait, so the reference watch sees a reference lost in it.
    assign vco_en    = ring_on & ready;
    assign preset_en = preset_on & ready;

    // lost reaches both pins at once, without waiting for ref_clk, which has
    // stopped when it rises.
    assign lock = lock_q & ~lost;
    assign lor  = lor_sticky | lost;

endmodule
