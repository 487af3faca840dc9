// ---------------------------------------------------------------------------------------------
// pll_analog: the loop's analog blocks as real numbers
// ---------------------------------------------------------------------------------------------
`include "corner.svh"
`timescale 1ns/1ps
module pll_analog (
  input  logic       ref_in,
  input  logic       rst_n,
  input  real        temp_c,
  input  real        vdd,
  input  real        fb_extra_ns,
  input  logic [2:0] band,
  input  logic [7:1] fine,
  input  logic [1:0] ratio,
  input  logic       n24,
  input  logic       n32,
  input  logic       trim0,
  input  logic       trim1,
  input  logic       pump_en,
  input  logic       preset,
  input  logic       pfd_hold,
  input  logic       ldo_en,
  input  logic       ss0,
  input  logic       ss1,
  input  logic       byp,
  input  logic       vwin_en,
  output logic       div8,
  output logic       vhi,
  output logic       vlo,
  output logic       lw
);
  logic up, dn, fb, q_tick;
  real  i_ua, q_fc, vctrl, vc1, vmid, rail, f_mhz;

  reg_rn  u_reg  (.en(ldo_en), .byp, .ss0, .ss1, .vdd, .rail);
  pfd_rn  u_pfd  (.ref_in, .fb, .hold(pfd_hold), .up, .dn, .lw);
  cp_rn   u_cp   (.up, .dn, .n24, .n32, .trim0, .trim1, .pump_en, .i_ua, .q_fc, .q_tick);
  lpf_rn  u_lpf  (.i_ua, .q_fc, .q_tick, .preset, .vmid, .rail, .vctrl, .vc1);
  vwin_rn u_vwin (.vctrl, .rail, .en(vwin_en), .vhi, .vlo, .vmid);
  ring_rn u_ring (.band, .fine, .vctrl, .rail, .temp_c, .f_mhz);
  div_rn  u_div  (.f_mhz, .vdd, .fb_extra_ns, .rst_n, .ratio, .div8, .fb);
endmodule
