// ---------------------------------------------------------------------------------------------
// lpf_rn: loop filter R, C1, C2, integrated in time
// ---------------------------------------------------------------------------------------------
// C2 dv2/dt = i - (v2 - v1)/R,  C1 dv1/dt = (v2 - v1)/R. Over an interval of constant i the
// charge Q = C1 v1 + C2 v2 grows as i t and d = v2 - v1 relaxes to i tau / C2 with
// tau = R C1 C2 / (C1 + C2), exactly. Preset ties both nodes to vmid through CP_PRESET_R_KOHM.
`include "corner.svh"
`timescale 1ns/1ps
module lpf_rn #(
  parameter real TICK_NS = 10.0
) (
  input  real  i_ua,
  input  real  q_fc,
  input  logic q_tick,
  input  logic preset,
  input  real  vmid,
  input  real  rail,
  output real  vctrl,
  output real  vc1
);
  localparam real R   = `LPF_R_KOHM;               // kOhm; kOhm x pF = ns
  localparam real C1  = `LPF_C1_PF;
  localparam real C2  = `LPF_C2_PF;
  localparam real TAU = R * C1 * C2 / (C1 + C2);   // ns
  localparam real TAU_P = `CP_PRESET_R_KOHM * (C1 + C2);

  real v1, v2, t_last, i_now;
  logic pre_now;
  real vm_now;

  task automatic advance();
    real dt, q, d, d_inf, k;
    dt = $realtime - t_last;
    t_last = $realtime;
    if (dt <= 0.0) return;
    if (pre_now) begin
      k  = $exp(-dt / TAU_P);
      v1 = vm_now + (v1 - vm_now) * k;
      v2 = vm_now + (v2 - vm_now) * k;
    end else begin
      q     = C1 * v1 + C2 * v2 + i_now * dt * 1e-3;   // pF V
      d_inf = i_now * TAU / C2 * 1e-3;                 // V
      d     = d_inf + (v2 - v1 - d_inf) * $exp(-dt / TAU);
      v1    = (q - C2 * d) / (C1 + C2);
      v2    = v1 + d;
    end
    if (v2 < 0.0)  v2 = 0.0;
    if (v2 > rail) v2 = (rail > 0.0) ? rail : 0.0;
    if (v1 < 0.0)  v1 = 0.0;
    if (v1 > rail) v1 = (rail > 0.0) ? rail : 0.0;
  endtask

  initial begin
    v1 = 0.0; v2 = 0.0; t_last = 0.0; i_now = 0.0; pre_now = 1'b0; vm_now = 0.0;
    vctrl = 0.0; vc1 = 0.0;
  end

  always @(i_ua or preset or vmid) begin
    advance();
    i_now = i_ua; pre_now = preset; vm_now = vmid;
    vctrl = v2; vc1 = v1;
  end

  always @(q_tick) begin
    advance();
    v2 = v2 + q_fc * 1e-3 / C2;
    vctrl = v2; vc1 = v1;
  end

  // between events: the tick, while anything still moves
  always begin
    #(TICK_NS);
    if (pre_now || i_now != 0.0 || (v2 - v1) > 1e-7 || (v1 - v2) > 1e-7) begin
      advance();
      vctrl = v2; vc1 = v1;
    end
  end
endmodule
