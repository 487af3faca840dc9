// ---------------------------------------------------------------------------------------------
// model_relock_tb: relock from 400 to 800 MHz, model around pll_ctrl
// ---------------------------------------------------------------------------------------------
// Prints "RELOCK first_us=A relock_us=B" (B from the ratio write to the lock flag; -1: none).
`timescale 1ns/1ps
module model_relock_tb;
  `include "pll_harness.svh"

  task automatic wait_lock(input real limit_us, input real t0, output real took_us);
    took_us = -1.0;
    fork : wl
      begin wait (lock === 1'b1); took_us = ($realtime - t0) / 1000.0; disable wl; end
      begin #(limit_us * 1000.0); disable wl; end
    join
  endtask

  initial begin
    real first, relock, t0;
    start(`CORNER_TEMP_C);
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
