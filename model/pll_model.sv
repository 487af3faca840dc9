// ---------------------------------------------------------------------------------------------
// pll_model: pll_ctrl closed around the real-number loop
// ---------------------------------------------------------------------------------------------
`timescale 1ns/1ps
module pll_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  real        temp_c,
  input  real        vdd,
  input  real        fb_extra_ns,
  output logic       lock,
  output logic       cal_fail,
  output logic       track_limit,
  output logic       ref_lost
);
  logic [2:0] band;
  logic [7:1] fine;
  logic [1:0] ratio;
  logic n24, n32, trim0, trim1, pump_en, preset, pfd_hold, ldo_en, ss0, ss1, byp, vwin_en;
  logic div8, vhi, vlo, lw;

  pll_ctrl u_ctrl (
    .ref_clk, .rst_n, .div8, .vhi, .vlo, .lw, .wr, .addr, .wdata, .rdata, .band, .fine, .ratio,
    .n24, .n32, .trim0, .trim1, .pump_en, .preset, .pfd_hold, .ldo_en, .ss0, .ss1, .byp, .vwin_en,
    .lock, .cal_fail, .track_limit, .ref_lost);

  pll_analog u_ana (
    .ref_in(ref_clk), .rst_n, .temp_c, .vdd, .fb_extra_ns, .band, .fine, .ratio, .n24, .n32,
    .trim0, .trim1, .pump_en, .preset, .pfd_hold, .ldo_en, .ss0, .ss1, .byp, .vwin_en,
    .div8, .vhi, .vlo, .lw);

  reserve_rn u_reserve ();
endmodule
