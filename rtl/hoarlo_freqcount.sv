// ============================================================================
// hoarlo_freqcount.sv   Gated div4_clk counter with window sequencer
// ============================================================================
`timescale 1ns / 1ps

module hoarlo_freqcount (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [8:0]  length,
    input  logic [3:0]  cnt_q,
    output logic        cnt_en,
    output logic        cnt_clr,
    output logic        busy,
    output logic        done,
    output logic [15:0] count
);

    // ------------------------------------------------------------------------
    // Count domain
    // ------------------------------------------------------------------------
    // The prescaler's top bit falls once every 16 gated div4_clk edges.
    // cnt_clr is high whenever no window runs, so this counter is held clear
    // through reset and never sees a clock edge while its clear is released.
    logic [11:0] extension;

    always_ff @(negedge cnt_q[3] or posedge cnt_clr) begin
        if (cnt_clr)
            extension <= '0;
        else
            extension <= extension + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Window sequencer
    // ------------------------------------------------------------------------
    typedef enum logic [2:0] {
        IDLE,
        RELEASE,
        OPEN,
        HOLD
    } phase_t;

    localparam logic [8:0] HOLD_CYCLES = 9'd2;

    phase_t     phase;
    logic [8:0] timer;

    assign busy = phase != IDLE;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            timer   <= '0;
            cnt_en  <= 1'b0;
            cnt_clr <= 1'b1;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase   <= IDLE;
                cnt_en  <= 1'b0;
                cnt_clr <= 1'b1;
            end else begin
                case (phase)
                    IDLE: begin
                        if (start) begin
                            phase   <= RELEASE;
                            timer   <= length - 1'b1;
                            cnt_clr <= 1'b0;
                        end
                    end

                    RELEASE: begin
                        phase  <= OPEN;
                        cnt_en <= 1'b1;
                    end

                    // cnt_en stays high for exactly length reference periods
                    OPEN: begin
                        if (timer == 0) begin
                            phase  <= HOLD;
                            timer  <= HOLD_CYCLES;
                            cnt_en <= 1'b0;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // Quasi-static capture: the gate has been shut for three
                    // reference periods, so the ripple prescaler and the
                    // extension counter have stopped and need no synchroniser.
                    HOLD: begin
                        if (timer == 0) begin
                            phase   <= IDLE;
                            count   <= {extension, cnt_q};
                            done    <= 1'b1;
                            cnt_clr <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
