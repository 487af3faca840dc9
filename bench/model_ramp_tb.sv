// ---------------------------------------------------------------------------------------------
// model_ramp_tb: temperature ramp at one ratio, model around pll_ctrl
// ---------------------------------------------------------------------------------------------
// +ratio=0|1|2 (N = 16, 24, 32). Prints "RAMP n=N locked=L unlocks=U slips=S period_err_pct=E".
`timescale 1ns/1ps
module model_ramp_tb;
  logic       ref_clk, rst_n, wr;
  logic [1:0] addr;
  logic [7:0] wdata, rdata;
  real        temp_c, vdd, fb_extra_ns;
  logic       lock, cal_fail, track_limit, ref_lost;

  pll_model dut (.ref_clk, .rst_n, .wr, .addr, .wdata, .rdata, .temp_c, .vdd, .fb_extra_ns,
                 .lock, .cal_fail, .track_limit, .ref_lost);

  localparam real T_FROM = -40.0, T_TO = 125.0, RAMP_NS = 2.0e6, STEP_NS = 100.0;

  initial begin
    ref_clk = 1'b0;
    forever #20.0 ref_clk = ~ref_clk;
  end

  task automatic write(input logic [1:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr = a; wdata = d; wr = 1'b1;
    @(negedge ref_clk);
    wr = 1'b0;
  endtask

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
    temp_c = T_FROM; vdd = `CORNER_VDD_V; fb_extra_ns = 0.0;
    wr = 1'b0; addr = 2'd0; wdata = 8'd0;
    rst_n = 1'b0;
    #200;
    @(negedge ref_clk) rst_n = 1'b1;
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
