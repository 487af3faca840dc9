// ---------------------------------------------------------------------------------------------
// logic_tb: pll_ctrl closed around the real-number model, self-checking
// ---------------------------------------------------------------------------------------------
// Lines: "CHECK case name PASS|FAIL detail", "FIGURE case name = value",
// "CASE case END checks=N fails=M".
`timescale 1ns/1ps
module logic_tb;
  `include "pll_harness.svh"

  string cname;
  int    n_checks = 0, n_fails = 0;

  // ---- checks and figures
  task automatic check(input string name, input bit ok, input string detail);
    n_checks++;
    if (!ok) n_fails++;
    $display("CHECK %s %s %s %s", cname, name, ok ? "PASS" : "FAIL", detail);
  endtask

  task automatic figure(input string name, input real value);
    $display("FIGURE %s %s = %.4g", cname, name, value);
  endtask

  // ---- bus
  task automatic read(input logic [1:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    addr = a;
    #1 d = rdata;
  endtask

  function automatic logic [7:0] ctrl(input bit en, input bit byp, input logic [1:0] ratio,
                                      input logic [1:0] trim = 2'd0);
    return {2'b00, trim, ratio, byp, en};
  endfunction

  // ---- monitors
  real t_ref_last = -1.0e9, t_div8_last = -1.0e9;
  real phase_ns = 0.0, phase_peak_ns = 0.0;
  real off, off_min = 1.0e9, off_max = -1.0e9;   // ref edge minus the last div8 rise (N = 32)
  bit  track_off = 1'b0;
  int  lock_drops = 0, lw_cycles = 0, lw_blank_cycles = 0, fine_steps = 0;
  int  lw_run_blank = 0, lw_run_blank_max = 0;    // lw cycles running while lw is blanked

  always @(posedge ref_clk) begin
    t_ref_last = $realtime;
    if (dut.u_ana.lw) begin
      lw_cycles++;
      if (dut.u_ctrl.blank) lw_blank_cycles++;
    end
    lw_run_blank = (dut.u_ana.lw && dut.u_ctrl.blank) ? lw_run_blank + 1 : 0;
    if (lw_run_blank > lw_run_blank_max) lw_run_blank_max = lw_run_blank;
    if (track_off) begin
      off = $realtime - t_div8_last;
      if (off > 9.5) off = off - 10.0;       // a div8 rise at the same instant, taken after
      if (off < off_min) off_min = off;
      if (off > off_max) off_max = off;
    end
  end
  always @(posedge dut.u_ana.div8) t_div8_last = $realtime;
  always @(posedge dut.u_ana.fb) begin
    phase_ns = $realtime - t_ref_last;           // feedback late: positive
    if (phase_ns > 20.0) phase_ns = phase_ns - 40.0;
    if (dut.u_ctrl.pump_en && (phase_ns > phase_peak_ns || -phase_ns > phase_peak_ns))
      phase_peak_ns = phase_ns < 0.0 ? -phase_ns : phase_ns;
  end
  always @(negedge lock) if (rst_n === 1'b1) lock_drops++;
  real t_step_last = -1.0e9, step_gap_min = 1.0e9;   // ns between fine steps
  always @(dut.u_ctrl.u_track.fine_cnt) if (rst_n === 1'b1) begin
    fine_steps++;
    if ($realtime - t_step_last < step_gap_min) step_gap_min = $realtime - t_step_last;
    t_step_last = $realtime;
  end
  // the close: pfd_hold, preset and pump_en change together, just after a reference edge
  real t_close = -1.0, close_after_ref = -1.0;
  bit  close_together = 1'b0;
  always @(negedge dut.u_ctrl.pfd_hold) if (rst_n === 1'b1) begin
    #0.001;
    t_close = $realtime;
    close_after_ref = $realtime - t_ref_last;
    close_together = dut.u_ctrl.preset === 1'b0 && dut.u_ctrl.pump_en === 1'b1;
  end

  task automatic clear_monitors();
    phase_peak_ns = 0.0; lock_drops = 0; lw_cycles = 0; lw_blank_cycles = 0; fine_steps = 0;
    lw_run_blank_max = 0; step_gap_min = 1.0e9; t_step_last = -1.0e9;
    off_min = 1.0e9; off_max = -1.0e9;
  endtask

  // ---- helpers
  // waits for lock; returns the time taken, or -1
  task automatic wait_lock(input real limit_us, output real took_us);
    real t0;
    t0 = $realtime;
    took_us = -1.0;
    fork : wl
      begin wait (lock === 1'b1); took_us = ($realtime - t0) / 1000.0; disable wl; end
      begin #(limit_us * 1000.0); disable wl; end
    join
  endtask

  // ring frequency from div8 edges over t_ns
  task automatic measure_f(input real t_ns, output real f_mhz);
    int  n;
    real t0, t1;
    n = 0;
    @(posedge dut.u_ana.div8);
    t0 = $realtime;
    t1 = t0;
    fork : mf
      forever begin @(posedge dut.u_ana.div8); n++; t1 = $realtime; end
      begin #(t_ns); disable mf; end
    join
    f_mhz = (t1 > t0) ? 8.0 * n / (t1 - t0) * 1000.0 : 0.0;
  endtask

  task automatic check_locked_at(input string tag, input real f_target);
    real f;
    measure_f(4000.0, f);
    figure({tag, "_f_mhz"}, f);
    check({tag, "_frequency"}, f > f_target * 0.998 && f < f_target * 1.002,
          $sformatf("f %.2f MHz against %.0f MHz", f, f_target));
  endtask

  task automatic ramp(input real t_from, input real t_to, input real ramp_us);
    real t0;
    t0 = $realtime;
    while ($realtime - t0 < ramp_us * 1000.0) begin
      #100;
      temp_c = t_from + (t_to - t_from) * ($realtime - t0) / (ramp_us * 1000.0);
    end
    temp_c = t_to;
  endtask

  task automatic finish_case();
    $display("CASE %s END checks=%0d fails=%0d", cname, n_checks, n_fails);
    $finish;
  endtask

  `include "logic_cases.sv"

  initial begin
    real limit_us;
    if (!$value$plusargs("case=%s", cname)) begin
      $display("CASE none ERROR no +case");
      $finish;
    end
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 3000.0;
    fork
      run_case();
      begin
        #(limit_us * 1000.0);
        $display("CASE %s TIMEOUT at %.1f us", cname, $realtime / 1000.0);
        $finish;
      end
    join
  end
endmodule
