// ============================================================================
// hoarlo_bias.sv   Bias ready delay after pll_en
// ============================================================================

`timescale 1s / 1fs

module hoarlo_bias (
  input  logic pll_en,
  output logic ready
);

  // hook, holds ready low as a vdda below its threshold does
  bit supply_low = 1'b0;

  int serial = 0;

  initial ready = 1'b0;

  // ready falls at once and rises after pll_en and the supply have held for
  // the delay
  always @(pll_en or supply_low) begin
    ready = 1'b0;
    serial++;
    if (pll_en === 1'b1 && !supply_low)
      fork
        rise(serial);
      join_none
  end

  task automatic rise(input int mine);
    wait (params.loaded);
    #(params.ready_delay_s);
    if (mine == serial) ready = 1'b1;
  endtask

endmodule
