// ---------------------------------------------------------------------------------------------
// reg_rn: regulator rail, soft-start taps and bypass
// ---------------------------------------------------------------------------------------------
// rail = level + ripple (ripple only while enabled)
// level: 0 with en low; vdd - drop in bypass; else the tap of ss (taps 0-2 follow vdd, tap 3 is
//        regulated); it follows its target with REG_TAU_NS
// ripple: a tone on vdd through the regulator's transfer at that tone (V), set by a bench; 0 else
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
  real target, k, level, ripple;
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

  task automatic out();
    real v;
    v = en ? level + ripple : level;
    if (v != rail) rail = v;
  endtask

  initial begin
    rail   = 0.0;
    level  = 0.0;
    ripple = 0.0;
    k      = $exp(-TICK_NS / `REG_TAU_NS);
  end
  always begin
    #(TICK_NS);
    if (level - target > 1e-5 || target - level > 1e-5) level = target + (level - target) * k;
    else level = target;
    out();
  end
  always @(ripple) out();
endmodule
