// ============================================================================
// hoarlo_cp.sv   Charge pump current and preset drive
// ============================================================================

`timescale 1s / 1fs

module hoarlo_cp (
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic [5:0] icp,
  input  logic       preset_en,
  input  logic [1:0] psel,
  input  logic       ready
);

  localparam real VMID        = 1.25;
  localparam real PRESET_STEP = 0.35;

  // dead zone hook: a net pulse shorter than this delivers no charge
  real deadzone_s = 0.0;

  real  current_a  = 0.0;
  logic preset_on  = 1'b0;
  real  tap_v      = VMID;
  int   failures   = 0;

  real  up_rise_s  = 0.0;
  real  dn_rise_s  = 0.0;

  // --------------------------------------------------------------------------
  // Drive into the filter
  // --------------------------------------------------------------------------
  always @(up or dn or cp_en or icp or preset_en or psel or ready) begin
    real  current;
    logic preset;
    real  tap;

    wait (params.loaded);
    current = 0.0;
    if (ready && cp_en && !$isunknown(icp)) begin
      if (up === 1'b1) current += params.icp_up[icp];
      if (dn === 1'b1) current -= params.icp_dn[icp];
    end
    preset = ready && preset_en === 1'b1;
    case (psel)
      2'b01:   tap = VMID - PRESET_STEP;
      2'b10:   tap = VMID + PRESET_STEP;
      default: tap = VMID;
    endcase
    if (current != current_a || preset != preset_on || (preset && tap != tap_v)) begin
      current_a = current;
      preset_on = preset;
      tap_v     = tap;
      lpf.set_drive(current_a, preset_on, tap_v);
    end
  end

  // --------------------------------------------------------------------------
  // Dead zone
  // --------------------------------------------------------------------------
  always @(posedge up) begin
    up_rise_s = $realtime;
    if (dn === 1'b1) cancel($realtime - dn_rise_s, -params.icp_dn[icp]);
  end

  always @(posedge dn) begin
    dn_rise_s = $realtime;
    if (up === 1'b1) cancel($realtime - up_rise_s, params.icp_up[icp]);
  end

  task automatic cancel(input real width_s, input real current);
    if (width_s < deadzone_s && ready && cp_en && !$isunknown(icp))
      lpf.add_charge(-current * width_s);
  endtask

  // --------------------------------------------------------------------------
  // Code checks
  // --------------------------------------------------------------------------
  always @(icp or cp_en) begin
    #0;
    if (cp_en === 1'b1 && $isunknown(icp)) begin
      failures++;
      $error("hoarlo_cp: icp code %b reaches the pump", icp);
    end
    else if (cp_en === 1'b1 && icp == 6'd0) begin
      failures++;
      $error("hoarlo_cp: pump enabled with icp code 0, outside the trim range 1..63");
    end
  end

endmodule
