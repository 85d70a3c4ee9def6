// ============================================================================
// hoarlo_div58.sv   Divide-by-5 to 8 and gated prescaler
// ============================================================================

`timescale 1s / 1fs

module hoarlo_div58 (
  input  logic       div4_clk,
  input  logic [1:0] mod,
  input  logic       cnt_en,
  input  logic       cnt_clr,
  output logic       fb_clk,
  output logic [3:0] cnt_q
);

  // hooks, delays of cnt_en's edges into the gate latch
  real gate_open_delay_s  = 0.0;
  real gate_close_delay_s = 0.0;

  logic [2:0] state = 3'd0;
  logic       gate_in    = 1'b0;
  logic       gate_latch = 1'b0;
  logic       gated_clk;
  int         failures   = 0;

  initial begin
    fb_clk = 1'b0;
    cnt_q  = 4'd0;
  end

  // --------------------------------------------------------------------------
  // Modulus counter, load 3 - mod, count to 7
  // --------------------------------------------------------------------------
  // fb_clk is the retimed decode of states 5 to 7, high for three div4_clk
  // periods and low for M - 3, and mod is read only at the reload.
  always @(posedge div4_clk) begin
    fb_clk <= (state >= 3'd5);
    if (state == 3'd7) begin
      if ($isunknown(mod)) begin
        failures++;
        $error("hoarlo_div58: modulus code %b at the reload", mod);
        state <= 3'd3;
      end
      else state <= 3'd3 - {1'b0, mod};
    end
    else state <= state + 3'd1;
  end

  // --------------------------------------------------------------------------
  // Prescaler gate, latch open while div4_clk is low
  // --------------------------------------------------------------------------
  always @(posedge cnt_en) gate_in <= #(gate_open_delay_s) 1'b1;
  always @(negedge cnt_en) gate_in <= #(gate_close_delay_s) 1'b0;

  always @(div4_clk or gate_in)
    if (!div4_clk) gate_latch = (gate_in === 1'b1);

  assign gated_clk = div4_clk & gate_latch;

  // --------------------------------------------------------------------------
  // Ripple counter, cnt_q[3] clocks the count domain
  // --------------------------------------------------------------------------
  always @(posedge gated_clk or posedge cnt_clr)
    if (cnt_clr) cnt_q[0] <= 1'b0; else cnt_q[0] <= !cnt_q[0];

  always @(negedge cnt_q[0] or posedge cnt_clr)
    if (cnt_clr) cnt_q[1] <= 1'b0; else cnt_q[1] <= !cnt_q[1];

  always @(negedge cnt_q[1] or posedge cnt_clr)
    if (cnt_clr) cnt_q[2] <= 1'b0; else cnt_q[2] <= !cnt_q[2];

  always @(negedge cnt_q[2] or posedge cnt_clr)
    if (cnt_clr) cnt_q[3] <= 1'b0; else cnt_q[3] <= !cnt_q[3];

endmodule
