// ---------------------------------------------------------------------------------------------
// cp_rn: charge pump, Icp = CP_IUNIT_UA x N x trim
// ---------------------------------------------------------------------------------------------
`include "corner.svh"
`timescale 1ns/1ps
module cp_rn (
  input  logic up,
  input  logic dn,
  input  logic n24,
  input  logic n32,
  input  logic trim0,
  input  logic trim1,
  input  logic pump_en,
  output real  i_ua,          // into vctrl
  output real  q_fc,          // net charge of each cycle's reset overlap
  output logic q_tick         // toggles once a cycle, when q_fc is delivered
);
  real n, trim, icp;
  always_comb begin
    n    = n32 ? 32.0 : (n24 ? 24.0 : 16.0);
    trim = (trim0 && !trim1) ? 0.75 : ((trim1 && !trim0) ? 1.25 : 1.0);
    icp  = `CP_IUNIT_UA * n * trim;
    q_fc = `CP_QNET_FC * (n / 32.0) * trim;
  end

  always_comb
    i_ua = (pump_en ? icp * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0) + `CP_LEAK_NA * 1e-3;

  initial q_tick = 1'b0;
  always @(negedge (up & dn)) if (pump_en) q_tick <= ~q_tick;
endmodule
