// ---------------------------------------------------------------------------------------------
// pll_logic: pll_ctrl and the feedback counter
// ---------------------------------------------------------------------------------------------
module pll_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div8,
  input  logic       vhi,
  input  logic       vlo,
  input  logic       lw,
  input  logic       wr,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [2:0] band,
  output logic [7:1] fine,
  output logic [1:0] ratio,
  output logic       n24,
  output logic       n32,
  output logic       trim0,
  output logic       trim1,
  output logic       pump_en,
  output logic       preset,
  output logic       pfd_hold,
  output logic       ldo_en,
  output logic       ss0,
  output logic       ss1,
  output logic       byp,
  output logic       vwin_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       track_limit,
  output logic       ref_lost,
  output logic       fb
);
  pll_ctrl u_ctrl (
    .ref_clk, .rst_n, .div8, .vhi, .vlo, .lw, .wr, .addr, .wdata, .rdata, .band, .fine, .ratio,
    .n24, .n32, .trim0, .trim1, .pump_en, .preset, .pfd_hold, .ldo_en, .ss0, .ss1, .byp,
    .vwin_en, .lock, .cal_fail, .track_limit, .ref_lost);

  // div8 domain
  fbdiv u_fbdiv (.clk(div8), .rst_n, .ratio, .fb);
endmodule
