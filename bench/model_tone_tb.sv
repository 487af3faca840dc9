// ---------------------------------------------------------------------------------------------
// model_tone_tb: supply tones at 800 MHz, model around pll_ctrl
// ---------------------------------------------------------------------------------------------
// +tones=FILE: a line a tone, "f_hz vdd_v vdd_rad rail_v rail_rad" (cosines about t_peak)
// +edges=FILE: the spine end's rising edges (ns) from t_from to t_to
// Prints "TONE locked=L lock_us=A drops=D fine_moves=M band=B tones=T edges=E".
`timescale 1ns/1ps
module model_tone_tb;
  `include "pll_harness.svh"

  // ring supply gain at the lock point
  defparam dut.u_ana.u_ring.KVDD_MHZ_V = `TONE_KVDD_MHZ_V;

  localparam real STEP_NS = 1.0;          // ripple update; each step holds its midpoint's value
  localparam real FB_KVDD_PS_V = `DLY_D2S_KVDD_PS_V + `DLY_DIV2_KVDD_PS_V + `DLY_RETIME_KVDD_PS_V;

  int  n_tones = 0;
  real f_hz[0:7], a_vdd[0:7], p_vdd[0:7], a_rail[0:7], p_rail[0:7];
  real t_peak, t_from, t_to;
  real out_ps, out_kvdd, out_krail, fb_krail;
  int  bypass, fd;

  // tone sums at t (ns): on vdd and on the rail
  function automatic real v_vdd(input real t);
    v_vdd = 0.0;
    for (int i = 0; i < n_tones; i++)
      v_vdd += a_vdd[i] * $cos(2.0 * 3.14159265358979 * f_hz[i] * (t - t_peak) * 1e-9 + p_vdd[i]);
  endfunction
  function automatic real v_rail(input real t);
    v_rail = 0.0;
    for (int i = 0; i < n_tones; i++)
      v_rail += a_rail[i] * $cos(2.0 * 3.14159265358979 * f_hz[i] * (t - t_peak) * 1e-9 + p_rail[i]);
  endfunction

  // ripple on the rail and the feedback path's delay (the sensitivities of div_rn's stages)
  bit step = 1'b0;
  always begin
    #(STEP_NS);
    step = ~step;
    dut.u_ana.u_reg.ripple = v_rail($realtime + STEP_NS / 2.0);
    fb_extra_ns = (FB_KVDD_PS_V * v_vdd($realtime + STEP_NS / 2.0)
                   + fb_krail * v_rail($realtime + STEP_NS / 2.0)) / 1000.0;
  end

  // ring phase in cycles, integrated over each interval of constant frequency; the spine end's
  // rising edge follows each whole cycle by the output path's delay
  real phi = 0.0, t_last = 0.0, f_now = 0.0, t_e, d_ps;
  int  n_edges = 0;
  always @(dut.u_ana.f_mhz or step) begin
    while (f_now > 0.0 && $floor(phi) + 1.0 <= phi + f_now * 1e-3 * ($realtime - t_last)) begin
      t_e = t_last + ($floor(phi) + 1.0 - phi) / (f_now * 1e-3);
      d_ps = out_ps + out_kvdd * v_vdd(t_e) + out_krail * v_rail(t_e);
      phi = $floor(phi) + 1.0;
      t_last = t_e;
      t_e = t_e + d_ps / 1000.0;
      if (t_e >= t_from && t_e < t_to) begin
        $fwrite(fd, "%.6f\n", t_e);
        n_edges++;
      end
    end
    phi    = phi + f_now * 1e-3 * ($realtime - t_last);
    t_last = $realtime;
    f_now  = dut.u_ana.f_mhz;
  end

  // monitors from t_from
  int  drops = 0, moves = 0;
  bit  armed = 1'b0;
  always @(negedge lock) if (armed) drops++;
  always @(dut.fine or dut.band) if (armed) moves++;

  initial begin
    string tones, edges;
    int    tf, got;
    real   took;
    if (!$value$plusargs("tones=%s", tones) || !$value$plusargs("edges=%s", edges)
        || !$value$plusargs("bypass=%d", bypass) || !$value$plusargs("t_peak_ns=%f", t_peak)
        || !$value$plusargs("t_from_ns=%f", t_from) || !$value$plusargs("t_to_ns=%f", t_to)
        || !$value$plusargs("out_ps=%f", out_ps) || !$value$plusargs("out_kvdd_ps_v=%f", out_kvdd)
        || !$value$plusargs("out_krail_ps_v=%f", out_krail)
        || !$value$plusargs("fb_krail_ps_v=%f", fb_krail)) begin
      $display("ERROR: model_tone_tb needs +tones +edges +bypass +t_peak_ns +t_from_ns +t_to_ns +out_ps +out_kvdd_ps_v +out_krail_ps_v +fb_krail_ps_v");
      $finish;
    end
    tf = $fopen(tones, "r");
    if (tf == 0) begin $display("ERROR: no tone file %s", tones); $finish; end
    while (!$feof(tf) && n_tones < 8) begin
      got = $fscanf(tf, "%f %f %f %f %f\n", f_hz[n_tones], a_vdd[n_tones], p_vdd[n_tones],
                    a_rail[n_tones], p_rail[n_tones]);
      if (got == 5) n_tones++;
      else if (got > 0) begin $display("ERROR: tone file line %0d unread", n_tones + 1); $finish; end
      else break;
    end
    $fclose(tf);
    fd = $fopen(edges, "w");
    if (fd == 0) begin $display("ERROR: can't write %s", edges); $finish; end

    start(`CORNER_TEMP_C);
    #2000;
    write(2'd0, {4'b0010, bypass[0], 1'b1});    // N = 32, enable
    took = -1.0;
    fork : first_lock
      begin wait (lock === 1'b1); took = $realtime / 1000.0; disable first_lock; end
      begin #(t_from); disable first_lock; end
    join
    if (took > 0.0) begin
      #(t_from - $realtime);
      armed = 1'b1;
      #(t_to - $realtime + 10.0);
    end
    $fclose(fd);
    $display("TONE locked=%0d lock_us=%.3f drops=%0d fine_moves=%0d band=%0d tones=%0d edges=%0d",
             took > 0.0 && lock === 1'b1, took, drops, moves, dut.band, n_tones, n_edges);
    $finish;
  end
endmodule
