// ============================================================================
// hoarlo_lockdet.sv   Lock window check and loss-of-lock history
// ============================================================================
`timescale 1ns / 1ps

module hoarlo_lockdet (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        wide,
    input  logic        gate,
    input  logic        start,
    input  logic        done,
    input  logic [15:0] count,
    input  logic [15:0] target,
    output logic        pass,
    output logic        lost
);

    logic [1:0] gate_delay;
    logic       window_wide;
    logic [6:0] history;
    logic [3:0] wide_cycles;
    logic       count_ok;

    // ------------------------------------------------------------------------
    // Window check
    // ------------------------------------------------------------------------
    // wide reaches this block two reference edges after the cycle it belongs
    // to, so the gate is delayed by the same two edges before it is watched.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_delay  <= '0;
            window_wide <= 1'b0;
        end else begin
            gate_delay <= {gate_delay[0], gate};
            if (start)
                window_wide <= 1'b0;
            else if (gate_delay[1] && wide)
                window_wide <= 1'b1;
        end
    end

    // Unequal gate opening and closing delays can add or drop one edge in a
    // locked window, so the count may be one off its target either way.
    assign count_ok = ({1'b0, count} + 17'd1 >= {1'b0, target})
                   && ({1'b0, count} <= {1'b0, target} + 17'd1);

    assign pass = enable && done && !window_wide && count_ok;

    // ------------------------------------------------------------------------
    // Loss of lock: 4 wide cycles in the last 8
    // ------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            history <= '0;
        else if (!enable)
            history <= '0;
        else
            history <= {history[5:0], wide};
    end

    always_comb begin
        wide_cycles = 4'(wide);
        for (int index = 0; index < 7; index++)
            wide_cycles = wide_cycles + 4'(history[index]);
    end

    assign lost = enable && wide_cycles >= 4'd4;

endmodule
