// ---------------------------------------------------------------------------------------------
// vwin_rn: window comparators with hysteresis, vmid
// ---------------------------------------------------------------------------------------------
// The ladder is on the rail: thresholds and vmid scale with rail / REG_VREG_V.
`include "corner.svh"
`timescale 1ns/1ps
module vwin_rn (
  input  real  vctrl,
  input  real  rail,
  input  logic en,
  output logic vhi,
  output logic vlo,
  output real  vmid
);
  real s;
  initial {vhi, vlo} = 2'b00;
  always @(vctrl or rail or en) begin
    s    = rail / `REG_VREG_V;
    vmid = en ? `VWIN_VMID_V * s : 0.0;
    if (!en) {vhi, vlo} = 2'b00;
    else begin
      if (vctrl > `VWIN_VHI_V * s)                      vhi = 1'b1;
      else if (vctrl < (`VWIN_VHI_V - `VWIN_HYST_V) * s) vhi = 1'b0;
      if (vctrl < `VWIN_VLO_V * s)                      vlo = 1'b1;
      else if (vctrl > (`VWIN_VLO_V + `VWIN_HYST_V) * s) vlo = 1'b0;
    end
  end
endmodule
