// ============================================================================
// hoarlo_div4.sv   CML divide-by-4 and level shifter
// ============================================================================

`timescale 1s / 1fs

// div4_clk rises a divider delay after every fourth ring cycle and falls two
// ring cycles later. The delay is the whole ring-edge to fb_clk delay, so the
// divide-by-5 to 8 adds none of its own.
module hoarlo_div4 (
  input  int   ticks,
  input  real  tick_s,
  output logic div4_clk
);

  int late = 0;

  initial div4_clk = 1'b0;

  always @(ticks) begin
    real delay_s;
    delay_s = tick_s + params.div_delay_s - $realtime;
    if (delay_s < 0.0) begin
      late++;
      delay_s = 0.0;
    end
    div4_clk <= #(delay_s) 1'b1;
    if (ring.freq_hz > 0.0) div4_clk <= #(delay_s + 2.0 / ring.freq_hz) 1'b0;
  end

endmodule
