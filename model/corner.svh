// ---------------------------------------------------------------------------------------------
// corner.svh: loads one corner's parameter file once
// ---------------------------------------------------------------------------------------------
`ifndef PLL_CORNER_LOADED
`define PLL_CORNER_LOADED
`ifndef PLL_CORNER
`define PLL_CORNER "corner_tt.svh"
`endif
`include `PLL_CORNER
`endif
