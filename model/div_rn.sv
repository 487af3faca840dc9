// ---------------------------------------------------------------------------------------------
// div_rn: /8 by three div2, fbdiv /2, /3, /4, retime
// ---------------------------------------------------------------------------------------------
// div8 toggles every 4 ring cycles of the integrated phase; the retime flop, clocked by the first
// div2, passes fbdiv's output one div2 period later.
`include "corner.svh"
`timescale 1ns/1ps
module div_rn (
  input  real        f_mhz,
  input  real        vdd,
  input  real        fb_extra_ns,   // bench: extra delay in the feedback path
  input  logic       rst_n,
  input  logic [1:0] ratio,
  output logic       div8,
  output logic       fb
);
  real phi, t_last, f_now, next_phi;

  initial begin
    phi = 0.0; t_last = 0.0; f_now = 0.0; next_phi = 4.0;
    div8 = 1'b0;
  end

  // phase in ring cycles, integrated over each interval of constant frequency
  always @(f_mhz) begin
    phi    = phi + f_now * 1e-3 * ($realtime - t_last);
    t_last = $realtime;
    f_now  = f_mhz;
  end

  always begin : toggle
    real p, wait_ns;
    if (f_now <= 0.0) @(f_mhz);
    else begin
      p       = phi + f_now * 1e-3 * ($realtime - t_last);
      wait_ns = (next_phi - p) / (f_now * 1e-3);
      if (wait_ns < 0.001) begin
        div8     = ~div8;
        next_phi = next_phi + 4.0;
      end else #(wait_ns);
    end
  end

  logic fb_raw;
  fbdiv u_fbdiv (.clk(div8), .rst_n, .ratio, .fb(fb_raw));

  real d_ns;
  initial fb = 1'b0;
  always @(fb_raw) begin
    d_ns = (f_now > 0.0 ? 2000.0 / f_now : 0.0)
         + (`DLY_D2S_PS + `DLY_D2S_KVDD_PS_V * (vdd - `CORNER_VDD_V)
          + `DLY_DIV2_PS + `DLY_DIV2_KVDD_PS_V * (vdd - `CORNER_VDD_V)
          + `DLY_RETIME_PS + `DLY_RETIME_KVDD_PS_V * (vdd - `CORNER_VDD_V)) / 1000.0
         + fb_extra_ns;
    fb <= #(d_ns) fb_raw;
  end
endmodule
