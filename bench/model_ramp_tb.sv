// ---------------------------------------------------------------------------------------------
// model_ramp_tb: temperature ramp at one ratio, model around pll_ctrl
// ---------------------------------------------------------------------------------------------
// +ratio=0|1|2 (N = 16, 24, 32). Prints "RAMP n=N locked=L unlocks=U slips=S period_err_pct=E".
`timescale 1ns/1ps
module model_ramp_tb;
  `include "pll_harness.svh"

  localparam real T_FROM = -40.0, T_TO = 125.0, RAMP_NS = 2.0e6, STEP_NS = 100.0;

  // ---- monitors, armed at the first lock
  bit  armed = 1'b0;
  int  unlocks = 0, slips = 0, n_ref = 0, n_fb = 0;
  real f_nom_mhz, err, err_max = 0.0;

  always @(negedge lock) if (armed) unlocks++;
  always @(posedge ref_clk) if (armed) begin
    n_ref++;
    if (n_ref - n_fb > 1 || n_fb - n_ref > 1) begin
      slips++;
      n_fb = n_ref;
    end
  end
  always @(posedge dut.u_ana.fb) if (armed) n_fb++;
  always @(dut.u_ana.f_mhz) if (armed && dut.u_ana.f_mhz > 0.0) begin
    err = (f_nom_mhz / dut.u_ana.f_mhz - 1.0) * 100.0;
    if (err < 0.0) err = -err;
    if (err > err_max) err_max = err;
  end

  initial begin
    int  ratio, n;
    real t0;
    if (!$value$plusargs("ratio=%d", ratio)) ratio = 2;
    n = 16 + 8 * ratio;
    f_nom_mhz = 25.0 * n;
    start(T_FROM);
    #2000;
    write(2'd0, {4'b0000, ratio[1:0], 1'b0, 1'b1});
    fork : first_lock
      begin wait (lock === 1'b1); disable first_lock; end
      begin #60000.0; disable first_lock; end
    join
    if (lock !== 1'b1) begin
      $display("RAMP n=%0d locked=0 unlocks=0 slips=0 period_err_pct=0", n);
      $finish;
    end
    armed = 1'b1;
    n_ref = 0; n_fb = 0;
    t0 = $realtime;
    while ($realtime - t0 < RAMP_NS) begin
      #(STEP_NS);
      temp_c = T_FROM + (T_TO - T_FROM) * ($realtime - t0) / RAMP_NS;
    end
    $display("RAMP n=%0d locked=1 unlocks=%0d slips=%0d period_err_pct=%.4f", n, unlocks, slips,
             err_max);
    $finish;
  end
endmodule
