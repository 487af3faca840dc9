// ---------------------------------------------------------------------------------------------
// logic_cases: the cases of logic_tb (included in its module)
// ---------------------------------------------------------------------------------------------

// from reset to lock at one ratio, written during soft start
task automatic lock_from_reset(input logic [1:0] ratio, output real took);
  start();
  if (ratio != 2'd2) begin
    #2000;
    write(2'd0, ctrl(1, 0, ratio));
  end
  wait_lock(60.0, took);
endtask

// lock from reset at one ratio, written during soft start
task automatic case_lock(input logic [1:0] ratio, input real f_target);
  real took;
  lock_from_reset(ratio, took);
  figure("lock_us", took);
  check("locks", took > 0.0, $sformatf("lock after %.1f us from reset", took));
  check("ratio_out", dut.u_ctrl.ratio == ratio, $sformatf("ratio %0d", dut.u_ctrl.ratio));
  check("no_cal_fail", cal_fail === 1'b0, "");
  check("close_on_ref_edge", close_together && close_after_ref >= 0.0 && close_after_ref < 1.0,
        $sformatf("pfd released %.3f ns after a reference edge, preset off and pump on with it",
                  close_after_ref));
  begin
    logic [7:0] st, fn;
    read(2'd1, st);
    read(2'd2, fn);
    check("status_reads", st == {1'b0, dut.u_ctrl.band, 4'b0001} && fn == 8'd3,
          $sformatf("status %02h fine %02h, band %0d", st, fn, dut.u_ctrl.band));
  end
  clear_monitors();
  check_locked_at("locked", f_target);
  #20000;
  check("lock_held", lock_drops == 0 && lock === 1'b1, $sformatf("%0d drops in 24 us", lock_drops));
  figure("phase_peak_ns", phase_peak_ns);
endtask

// relock 400 -> 800 MHz, search included
task automatic case_relock();
  real took;
  start();
  #2000;
  write(2'd0, ctrl(1, 0, 2'd0));
  wait_lock(60.0, took);
  check("locks_n16", took > 0.0, $sformatf("%.1f us", took));
  check_locked_at("n16", 400.0);
  write(2'd0, ctrl(1, 0, 2'd2));
  #100;
  check("search_on_write", dut.u_ctrl.preset === 1'b1 && dut.u_ctrl.pump_en === 1'b0,
        "preset on and pump off after the ratio write");
  wait_lock(30.0, took);
  figure("relock_us", took);
  check("relock_12us", took > 0.0 && took <= 12.0, $sformatf("relock in %.2f us", took));
  check_locked_at("n32", 800.0);
endtask

// writes during soft start wait; ratio 3 refused; enable 0 returns through soft start
task automatic case_ss_write();
  logic [7:0] d;
  real took;
  int  taps_ok;
  real t_tap[4];
  start();
  #1000;
  write(2'd0, ctrl(1, 0, 2'd1));
  read(2'd0, d);
  check("held_in_soft_start", d[3:2] == 2'd2 && dut.u_ctrl.ratio == 2'd2,
        $sformatf("control reads %02h during soft start", d));
  #1000;
  write(2'd0, ctrl(1, 0, 2'd0));            // replaces the first
  t_tap[0] = -1.0; t_tap[1] = -1.0; t_tap[2] = -1.0; t_tap[3] = -1.0;
  fork : taps
    begin
      wait ({dut.u_ctrl.ss1, dut.u_ctrl.ss0} == 2'd1); t_tap[1] = $realtime;
      wait ({dut.u_ctrl.ss1, dut.u_ctrl.ss0} == 2'd2); t_tap[2] = $realtime;
      wait ({dut.u_ctrl.ss1, dut.u_ctrl.ss0} == 2'd3); t_tap[3] = $realtime;
      wait (dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SETTLE); t_tap[0] = $realtime;
      disable taps;
    end
    begin #20000; disable taps; end
  join
  taps_ok = (t_tap[2] - t_tap[1] > 2490.0 && t_tap[2] - t_tap[1] < 2560.0 &&
             t_tap[3] - t_tap[2] > 2490.0 && t_tap[3] - t_tap[2] < 2560.0 &&
             t_tap[0] - t_tap[3] > 2490.0 && t_tap[0] - t_tap[3] < 2560.0);
  check("soft_start_taps", taps_ok,
        $sformatf("taps 1-2-3-search at %.2f %.2f %.2f %.2f us", t_tap[1] / 1000.0,
                  t_tap[2] / 1000.0, t_tap[3] / 1000.0, t_tap[0] / 1000.0));
  #200;
  check("applied_after", dut.u_ctrl.ratio == 2'd0, $sformatf("ratio %0d after soft start (last write 0)", dut.u_ctrl.ratio));
  wait_lock(30.0, took);
  check("locks_n16", took > 0.0, $sformatf("%.1f us after soft start", took));
  write(2'd0, {2'b00, 2'b00, 2'd3, 1'b0, 1'b1});
  read(2'd0, d);
  check("ratio3_refused", d[3:2] == 2'd0 && lock === 1'b1, $sformatf("control reads %02h", d));
  write(2'd0, ctrl(0, 0, 2'd0));
  #200;
  check("enable0_off", dut.u_ctrl.ldo_en === 1'b0 && lock === 1'b0 && dut.u_ctrl.pump_en === 1'b0,
        "");
  #2000;
  write(2'd0, ctrl(1, 0, 2'd0));
  #200;
  check("enable1_soft_start", dut.u_ctrl.ldo_en === 1'b1 && {dut.u_ctrl.ss1, dut.u_ctrl.ss0} == 2'd0
        && dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SS, "");
  wait_lock(30.0, took);
  check("relocks_after_enable", took > 10.0, $sformatf("%.1f us (soft start 10 us first)", took));
endtask

// drift ramp near a window threshold: fine steps while locked, no loss
task automatic case_drift(input real t_from, input real t_to, input real ramp_us);
  real took;
  start(t_from);
  wait_lock(60.0, took);
  check("locks", took > 0.0, $sformatf("%.1f us", took));
  #5000;
  figure("vctrl_start_v", dut.u_ana.vctrl);
  clear_monitors();
  ramp(t_from, t_to, ramp_us);
  #5000;
  figure("fine_steps", fine_steps);
  figure("phase_peak_ns", phase_peak_ns);
  figure("lw_cycles", lw_cycles);
  figure("lw_cycles_blanked", lw_blank_cycles);
  figure("lw_run_blanked_max", lw_run_blank_max);
  check("fine_steps_occur", fine_steps >= 1, $sformatf("%0d steps, fine %0d",
        fine_steps, dut.u_ctrl.u_track.fine_cnt));
  check("step_transient_sets_lw", lw_run_blank_max >= 8,
        $sformatf("longest lw run inside the blanking: %0d cycles (8 would read as a slip)",
                  lw_run_blank_max));
  check("no_loss", lock_drops == 0 && lock === 1'b1, $sformatf("%0d drops", lock_drops));
  check("no_track_limit", track_limit === 1'b0, "");
endtask

// a ramp far faster than the tile sees (85 C in 20 us), so that vhi stays high across steps: one
// step per 64 reference cycles, then track_limit at the end of the bank
task automatic case_drift_limit(input real t_from, input real t_to, input real ramp_us);
  real took;
  logic [7:0] st;
  start(t_from);
  wait_lock(60.0, took);
  check("locks", took > 0.0, $sformatf("%.1f us", took));
  #5000;
  clear_monitors();
  ramp(t_from, t_to, ramp_us);
  #2000;
  figure("fine_steps", fine_steps);
  figure("step_gap_min_us", step_gap_min / 1000.0);
  figure("lock_drops", lock_drops);
  check("steps_to_end", fine_steps == 4 && dut.u_ctrl.u_track.fine_cnt == 3'd7,
        $sformatf("%0d steps, fine %0d", fine_steps, dut.u_ctrl.u_track.fine_cnt));
  check("step_spacing_64", step_gap_min >= 64 * 40.0 - 1.0 && step_gap_min <= 66 * 40.0,
        $sformatf("fine steps %.2f us apart at the closest (64 cycles: 2.56 us)", step_gap_min / 1000.0));
  check("track_limit_at_end", track_limit === 1'b1, "");
  read(2'd1, st);
  check("track_limit_reads", st[2] === 1'b1, $sformatf("status %02h", st));
endtask

// calibration that can't succeed: cal_fail after a retry, held until a write
task automatic case_cal_fail(input real t_c);
  real took;
  start(t_c);
  wait_lock(150.0, took);
  check("no_lock", took < 0.0 && lock === 1'b0, "");
  check("cal_fail", cal_fail === 1'b1, "");
  check("held_open", dut.u_ctrl.pump_en === 1'b0 && dut.u_ctrl.preset === 1'b1, "pump off, preset on");
  #20000;
  check("held_20us", cal_fail === 1'b1 && dut.u_ctrl.pump_en === 1'b0, "");
  write(2'd0, ctrl(1, 0, 2'd2));
  #100;
  check("write_leaves", cal_fail === 1'b0 && dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SETTLE,
        "a write starts a search");
endtask

// loss and return of the reference
task automatic case_ref_loss();
  real took, t_stop, t_lost, v0;
  logic [7:0] st;
  start();
  wait_lock(60.0, took);
  check("locks", took > 0.0, "");
  #5000;
  v0 = dut.u_ana.vctrl;
  @(posedge ref_clk);
  t_stop = $realtime;
  ref_run = 1'b0;
  fork : wr_
    begin wait (dut.u_ctrl.ref_lost_d8 === 1'b1); disable wr_; end
    begin #2000; disable wr_; end
  join
  t_lost = $realtime;
  #1;
  figure("ref_lost_ns", t_lost - t_stop);
  // 1.5 periods after the first missing edge (t_stop + 40 ns), and three div8 periods of
  // synchroniser at N = 32
  check("ref_lost_fast", ref_lost === 1'b1 && t_lost - t_stop <= 130.0,
        $sformatf("ref_lost %.1f ns after the last rising edge", t_lost - t_stop));
  check("pump_lock_drop", dut.u_ctrl.pump_en === 1'b0 && lock === 1'b0, "");
  #2000;
  figure("droop_mv", (v0 - dut.u_ana.vctrl) * 1000.0);
  check("held", ref_lost === 1'b1 && dut.u_ctrl.pump_en === 1'b0, "");
  ref_run = 1'b1;
  #400;
  check("search_on_return", dut.u_ctrl.preset === 1'b1 && dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SETTLE,
        "");
  read(2'd1, st);
  check("status_ref_lost", st[3] === 1'b1 && st[0] === 1'b0, $sformatf("status %02h in the search", st));
  wait_lock(30.0, took);
  check("relocks", took > 0.0, $sformatf("%.1f us", took));
  check("ref_lost_clears", ref_lost === 1'b0, "");
  read(2'd1, st);
  check("status_clears", st[3] === 1'b0 && st[0] === 1'b1, $sformatf("status %02h locked", st));
  // lost again during a search (loop open): the watchdog's open limit, 31 div8 periods
  write(2'd0, ctrl(1, 0, 2'd0));
  #2000;
  @(posedge ref_clk);
  t_stop = $realtime;
  ref_run = 1'b0;
  fork : wr2
    begin wait (dut.u_ctrl.ref_lost_d8 === 1'b1); disable wr2; end
    begin #3000; disable wr2; end
  join
  t_lost = $realtime;
  #1;
  figure("ref_lost_open_ns", t_lost - t_stop);
  check("ref_lost_in_search", ref_lost === 1'b1 && t_lost - t_stop <= 600.0,
        $sformatf("ref_lost %.1f ns after the last rising edge, loop open", t_lost - t_stop));
  #1000;
  ref_run = 1'b1;
  wait_lock(30.0, took);
  check("relocks_n16", took > 0.0 && ref_lost === 1'b0, $sformatf("%.1f us", took));
endtask

// bypass both ways
task automatic case_bypass(input logic [1:0] ratio, input real f_target, input bit back);
  real took, t_pump, t_byp;
  lock_from_reset(ratio, took);
  check("locks", took > 0.0, "");
  t_pump = -1.0; t_byp = -1.0;
  fork
    write(2'd0, ctrl(1, 1, ratio));
    begin wait (dut.u_ctrl.pump_en === 1'b0); t_pump = $realtime; end
    begin wait (dut.u_ctrl.byp === 1'b1); t_byp = $realtime; end
  join
  check("order_in", t_pump >= 0.0 && t_byp > t_pump && dut.u_ctrl.preset === 1'b1,
        "pump off and preset on before byp rises");
  fork : closes
    begin wait (dut.u_ctrl.pump_en === 1'b1); disable closes; end
    begin #15000; disable closes; end
  join
  figure("search_count", dut.u_ctrl.result);
  figure("search_target", dut.u_ctrl.target);
  check("loop_closed", dut.u_ctrl.pump_en === 1'b1 && dut.u_ctrl.preset === 1'b0,
        $sformatf("band %0d, last search count %0d against %0d", dut.u_ctrl.band,
                  dut.u_ctrl.result, dut.u_ctrl.target));
  wait_lock(30.0, took);
  figure("bypass_lock_us", took);
  check("locks_bypass", took > 0.0, $sformatf("%.1f us", took));
  figure("bypass_band", dut.u_ctrl.band);
  figure("bypass_vctrl_v", dut.u_ana.vctrl);
  check("no_cal_fail", cal_fail === 1'b0, "");
  check_locked_at("bypass", f_target);
  if (back) begin
    t_pump = -1.0; t_byp = -1.0;
    fork
      write(2'd0, ctrl(1, 0, ratio));
      begin wait (dut.u_ctrl.pump_en === 1'b0); t_pump = $realtime; end
      begin wait (dut.u_ctrl.byp === 1'b0); t_byp = $realtime; end
    join
    check("order_out", t_pump >= 0.0 && t_byp > t_pump, "pump off before byp falls");
    #100;
    check("soft_start_out", dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SS, "soft start on leaving");
    wait_lock(40.0, took);
    check("locks_regulated", took > 10.0, $sformatf("%.1f us", took));
    check_locked_at("regulated", f_target);
  end
endtask

// div8 edges 0-0.5 ns before ref: the feedback path delay swept so that they land there
task automatic case_div8_edge();
  real took, d0;
  start();
  // div8 rise to fb at 800 MHz: one div2 period and the fixed delays
  d0 = 2000.0 / 800.0 + (`DLY_D2S_PS + `DLY_DIV2_PS + `DLY_RETIME_PS) / 1000.0;
  fb_extra_ns = 10.0 - d0;
  wait_lock(60.0, took);
  check("locks", took > 0.0, "");
  #3000;
  clear_monitors();
  track_off = 1'b1;
  repeat (500) begin                       // 0 -> 0.5 ns over 50 us
    #100;
    fb_extra_ns = fb_extra_ns + 0.001;
  end
  #3000;
  track_off = 1'b0;
  figure("offset_min_ns", off_min);
  figure("offset_max_ns", off_max);
  check("swept", off_min < 0.1 && off_max > 0.45 && off_max < 0.7,
        $sformatf("div8 rises %.3f-%.3f ns before ref", off_min, off_max));
  check("lock_held", lock_drops == 0 && lock === 1'b1, $sformatf("%0d drops", lock_drops));
  check("no_ref_lost", ref_lost === 1'b0, "");
endtask

// reference bursts, each k from reset: locked, the reference stops, a burst of k edges, stops
// again, then returns
task automatic case_ref_burst(input logic [1:0] ratio);
  real took;
  bit  lost, lost_again;
  for (int k = 1; k <= 7; k++) begin
    lock_from_reset(ratio, took);
    check($sformatf("burst%0d_locks", k), took > 0.0, $sformatf("%.1f us from reset", took));
    #3000;
    @(posedge ref_clk);
    ref_run = 1'b0;
    #2000;
    lost = ref_lost === 1'b1 && dut.u_ctrl.pump_en === 1'b0 && lock === 1'b0;
    check($sformatf("burst%0d_lost", k), lost, "ref_lost set, pump off, lock off");
    ref_run = 1'b1;
    repeat (k) @(posedge ref_clk);
    ref_run = 1'b0;
    #3000;
    lost_again = ref_lost === 1'b1 && dut.u_ctrl.pump_en === 1'b0 && lock === 1'b0;
    check($sformatf("burst%0d_lost_again", k), lost_again,
          $sformatf("3 us after a burst of %0d edges: ref_lost %b, pump %b, lock %b", k, ref_lost,
                    dut.u_ctrl.pump_en, lock));
    ref_run = 1'b1;
    wait_lock(40.0, took);
    check($sformatf("burst%0d_relocks", k), took > 0.0 && ref_lost === 1'b0,
          $sformatf("lock %.1f us after the reference returns, ref_lost %b", took, ref_lost));
  end
endtask

// two writes on consecutive cycles in each state: the second one read back, driving its codes
task automatic check_regs(input string tag, input logic [7:0] want);
  logic [7:0] d;
  bit ok;
  read(2'd0, d);
  ok = d == want && dut.u_ctrl.ldo_en === d[0] && (d[0] === 1'b0 || dut.u_ctrl.byp === d[1])
       && dut.u_ctrl.ratio === d[3:2] && dut.u_ctrl.n24 === (d[3:2] == 2'd1)
       && dut.u_ctrl.n32 === (d[3:2] == 2'd2) && {dut.u_ctrl.trim1, dut.u_ctrl.trim0} === d[5:4];
  check({tag, "_regs_drive"}, ok,
        $sformatf("control %02h (written %02h): ldo_en %b byp %b ratio %0d n24 %b n32 %b trim %b%b",
                  d, want, dut.u_ctrl.ldo_en, dut.u_ctrl.byp, dut.u_ctrl.ratio, dut.u_ctrl.n24,
                  dut.u_ctrl.n32, dut.u_ctrl.trim1, dut.u_ctrl.trim0));
endtask

task automatic write_pair(input string tag, input logic [3:0] in_state, input logic [7:0] d1,
                          input logic [7:0] d2);
  logic [3:0] st1, st2;
  @(negedge ref_clk);
  addr = 2'd0; wdata = d1; wr = 1'b1;
  @(posedge ref_clk) st1 = dut.u_ctrl.u_seq.st;
  @(negedge ref_clk);
  wdata = d2;
  @(posedge ref_clk) st2 = dut.u_ctrl.u_seq.st;
  @(negedge ref_clk);
  wr = 1'b0;
  check({tag, "_state"}, st1 == in_state, $sformatf("state %0d, then %0d, at the two writes (%0d wanted)",
        st1, st2, in_state));
endtask

task automatic settle_locked(input string tag, input logic [7:0] want);
  real took;
  wait_lock(60.0, took);
  check({tag, "_locks"}, took > 0.0 && cal_fail === 1'b0, $sformatf("%.1f us", took));
  #1000;
  check_regs(tag, want);
endtask

task automatic case_write_pairs();
  start();
  #1000;
  write_pair("soft_start", dut.u_ctrl.u_seq.S_SS, ctrl(1, 0, 2'd1), ctrl(1, 0, 2'd0, 2'd1));
  settle_locked("soft_start", ctrl(1, 0, 2'd0, 2'd1));
  write(2'd0, ctrl(1, 0, 2'd2, 2'd1));
  wait (dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SEARCH);
  write_pair("search", dut.u_ctrl.u_seq.S_SEARCH, ctrl(1, 0, 2'd1), ctrl(1, 0, 2'd2, 2'd2));
  settle_locked("search", ctrl(1, 0, 2'd2, 2'd2));
  write(2'd0, ctrl(1, 0, 2'd0, 2'd2));
  wait (dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_LOCKWAIT);
  write_pair("lock_wait", dut.u_ctrl.u_seq.S_LOCKWAIT, ctrl(1, 0, 2'd2), ctrl(1, 0, 2'd1));
  settle_locked("lock_wait", ctrl(1, 0, 2'd1));
  write_pair("locked_ratio", dut.u_ctrl.u_seq.S_LOCKED, ctrl(1, 0, 2'd2), ctrl(1, 0, 2'd0, 2'd3));
  settle_locked("locked_ratio", ctrl(1, 0, 2'd0, 2'd3));
  // locked: bypass, then enable 0
  write_pair("bypass_enable0", dut.u_ctrl.u_seq.S_LOCKED, ctrl(1, 1, 2'd0, 2'd3), ctrl(0, 1, 2'd0, 2'd3));
  #30000;
  check("bypass_enable0_off", dut.u_ctrl.ldo_en === 1'b0 && lock === 1'b0
        && dut.u_ctrl.pump_en === 1'b0, $sformatf("30 us later: ldo_en %b lock %b",
        dut.u_ctrl.ldo_en, lock));
  check_regs("bypass_enable0", ctrl(0, 1, 2'd0, 2'd3));
  // off: on, then into bypass
  write_pair("off", dut.u_ctrl.u_seq.S_OFF, ctrl(1, 0, 2'd2), ctrl(1, 1, 2'd2, 2'd1));
  wait (dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_BYPW);
  write_pair("bypass_wait", dut.u_ctrl.u_seq.S_BYPW, ctrl(1, 1, 2'd2, 2'd1), ctrl(1, 1, 2'd2, 2'd0));
  settle_locked("bypass_wait", ctrl(1, 1, 2'd2, 2'd0));
  // locked in bypass: out, then in again
  write_pair("bypass_out_in", dut.u_ctrl.u_seq.S_LOCKED, ctrl(1, 0, 2'd2), ctrl(1, 1, 2'd2));
  settle_locked("bypass_out_in", ctrl(1, 1, 2'd2));
  // leaving bypass: the pair in its soft start
  write(2'd0, ctrl(1, 0, 2'd2));
  wait (dut.u_ctrl.u_seq.st == dut.u_ctrl.u_seq.S_SS);
  write_pair("bypass_soft_start", dut.u_ctrl.u_seq.S_SS, ctrl(0, 0, 2'd2), ctrl(1, 0, 2'd2, 2'd1));
  settle_locked("bypass_soft_start", ctrl(1, 0, 2'd2, 2'd1));
endtask

task automatic run_case();
  if      (cname == "lock_n16")      case_lock(2'd0, 400.0);
  else if (cname == "lock_n24")      case_lock(2'd1, 600.0);
  else if (cname == "lock_n32")      case_lock(2'd2, 800.0);
  else if (cname == "lock_ss_n32")   case_lock(2'd2, 800.0);
  else if (cname == "relock_16_32")  case_relock();
  else if (cname == "ss_write")      case_ss_write();
  else if (cname == "drift_step")    case_drift(125.0, 80.0, 600.0);
  else if (cname == "drift_limit")   case_drift_limit(125.0, 40.0, 20.0);
  else if (cname == "cal_fail")      case_cal_fail(-40.0);
  else if (cname == "ref_loss")      case_ref_loss();
  else if (cname == "bypass_both")   case_bypass(2'd2, 800.0, 1'b1);
  else if (cname == "bypass_ff_n16") case_bypass(2'd0, 400.0, 1'b0);
  else if (cname == "div8_edge")     case_div8_edge();
  else if (cname == "ref_burst_n16") case_ref_burst(2'd0);
  else if (cname == "ref_burst_n32") case_ref_burst(2'd2);
  else if (cname == "write_pairs")   case_write_pairs();
  else $display("CASE %s ERROR unknown case", cname);
  finish_case();
endtask
