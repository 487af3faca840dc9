// ---------------------------------------------------------------------------------------------
// model_relock_tb: relock from 400 to 800 MHz, model around pll_ctrl
// ---------------------------------------------------------------------------------------------
// Prints "RELOCK first_us=A relock_us=B" (B from the ratio write to the lock flag; -1: none).
`timescale 1ns/1ps
module model_relock_tb;
  logic       ref_clk, rst_n, wr;
  logic [1:0] addr;
  logic [7:0] wdata, rdata;
  real        temp_c, vdd, fb_extra_ns;
  logic       lock, cal_fail, track_limit, ref_lost;

  pll_model dut (.ref_clk, .rst_n, .wr, .addr, .wdata, .rdata, .temp_c, .vdd, .fb_extra_ns,
                 .lock, .cal_fail, .track_limit, .ref_lost);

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

  task automatic wait_lock(input real limit_us, input real t0, output real took_us);
    took_us = -1.0;
    fork : wl
      begin wait (lock === 1'b1); took_us = ($realtime - t0) / 1000.0; disable wl; end
      begin #(limit_us * 1000.0); disable wl; end
    join
  endtask

  initial begin
    real first, relock, t0;
    temp_c = `CORNER_TEMP_C; vdd = `CORNER_VDD_V; fb_extra_ns = 0.0;
    wr = 1'b0; addr = 2'd0; wdata = 8'd0;
    rst_n = 1'b0;
    #200;
    @(negedge ref_clk) rst_n = 1'b1;
    #2000;
    write(2'd0, 8'b0000_0001);               // enable, ratio 0 (N = 16)
    wait_lock(60.0, $realtime, first);
    relock = -1.0;
    if (first > 0.0) begin
      #5000;
      t0 = $realtime;
      write(2'd0, 8'b0000_1001);             // enable, ratio 2 (N = 32)
      #100;
      wait_lock(60.0, t0, relock);
    end
    $display("RELOCK first_us=%.3f relock_us=%.3f", first, relock);
    $finish;
  end
endmodule
