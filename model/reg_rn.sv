// ---------------------------------------------------------------------------------------------
// reg_rn: regulator rail, soft-start taps and bypass
// ---------------------------------------------------------------------------------------------
// Target: 0 with en low; vdd - drop in bypass; else the tap of ss (taps 0-2 follow vdd, tap 3
// is regulated). The rail follows its target with REG_TAU_NS.
`include "corner.svh"
`timescale 1ns/1ps
module reg_rn #(
  parameter real TICK_NS = 20.0
) (
  input  logic en,
  input  logic byp,
  input  logic ss0,
  input  logic ss1,
  input  real  vdd,
  output real  rail
);
  real target, k;
  always_comb begin
    if (!en)      target = 0.0;
    else if (byp) target = vdd - `REG_BYP_DROP_MV / 1000.0;
    else
      case ({ss1, ss0})
        2'd0:    target = `REG_SS0_V * vdd / `CORNER_VDD_V;
        2'd1:    target = `REG_SS1_V * vdd / `CORNER_VDD_V;
        2'd2:    target = `REG_SS2_V * vdd / `CORNER_VDD_V;
        default: target = `REG_VREG_V;
      endcase
  end

  initial begin
    rail = 0.0;
    k    = $exp(-TICK_NS / `REG_TAU_NS);
  end
  always begin
    #(TICK_NS);
    if (rail - target > 1e-5 || target - rail > 1e-5) rail = target + (rail - target) * k;
    else if (rail != target) rail = target;
  end
endmodule
