// ---------------------------------------------------------------------------------------------
// pfd_rn: tri-state PFD with reset delay and lw
// ---------------------------------------------------------------------------------------------
`include "corner.svh"
`timescale 1ns/1ps
module pfd_rn (
  input  logic ref_in,
  input  logic fb,
  input  logic hold,          // both flops held clear
  output logic up,
  output logic dn,
  output logic lw             // up or dn still high PFD_LW_DELAY_NS after the first edge
);
  localparam real T_RESET_NS = `PFD_RESET_PS / 1000.0;
  localparam real T_LW_NS    = `PFD_LW_DELAY_NS;

  initial {up, dn, lw} = 3'b000;

  always @(posedge ref_in) if (!hold) up <= 1'b1;
  always @(posedge fb)     if (!hold) dn <= 1'b1;
  always @(posedge hold) {up, dn, lw} <= 3'b000;

  always @(posedge (up & dn)) begin
    #(T_RESET_NS);
    up <= 1'b0;
    dn <= 1'b0;
  end

  always @(posedge (up | dn)) begin
    #(T_LW_NS);
    lw <= (up | dn) & ~hold;
  end
endmodule
