// ============================================================================
// hoarlo_refrx.sv   Reference receiver delay
// ============================================================================

`timescale 1s / 1fs

module hoarlo_refrx (
  input  logic ref_in,
  output logic ref_clk
);

  // The receiver inverts, so ref_clk rises a delay after ref_in falls.
  initial ref_clk = 1'b0;

  always @(ref_in) begin
    wait (params.loaded);
    ref_clk <= #(params.refrx_delay_s) !ref_in;
  end

endmodule
