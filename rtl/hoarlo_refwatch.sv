// ============================================================================
// hoarlo_refwatch.sv   Loss-of-reference watch on fb_clk
// ============================================================================
`timescale 1ns / 1ps

module hoarlo_refwatch (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic rst_n,
    input  logic seen,
    output logic lost
);

    // The toggle synchroniser takes two fb_clk edges and the clear one more,
    // so lost rises on the 32nd or 33rd fb_clk edge after the last reference
    // edge when the count stops at 30.
    localparam logic [4:0] MISSED_LIMIT = 5'd30;

    logic       ref_toggle;
    logic [2:0] toggle_sync;
    logic [1:0] seen_sync;
    logic [4:0] missed;
    logic       ref_edge;

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    // ------------------------------------------------------------------------
    // Feedback domain
    // ------------------------------------------------------------------------
    assign ref_edge = toggle_sync[2] ^ toggle_sync[1];

    // lost is held until the reference domain has seen it (seen comes back
    // through its own synchroniser), so a reference that returns for a few
    // edges only can never clear it unnoticed.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_sync <= '0;
            seen_sync   <= '0;
            missed      <= '0;
            lost        <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            seen_sync   <= {seen_sync[0], seen};

            if (ref_edge)
                missed <= '0;
            else if (missed != MISSED_LIMIT)
                missed <= missed + 1'b1;

            if (!ref_edge && missed == MISSED_LIMIT - 1'b1)
                lost <= 1'b1;
            else if (ref_edge && seen_sync[1])
                lost <= 1'b0;
        end
    end

endmodule
