// ---------------------------------------------------------------------------------------------
// ring_rn: ring frequency from band, fine, vctrl, temperature and rail
// ---------------------------------------------------------------------------------------------
// f = (F(band) (1 + step (fine - 3)) + Kvco(band) (vctrl - vmid)) (1 + drift (T - T0))
//     + Kvdd(band) (rail - vreg)
// Kvdd(band) = Kvdd0 + (Kvdd7 - Kvdd0) (F(band) - F(0)) / (F(7) - F(0)),
//             or KVDD_MHZ_V in every band when it is set (a bench held at one lock point)
`include "corner.svh"
`timescale 1ns/1ps
module ring_rn #(
  parameter real RAIL_MIN_V = 0.5,     // below this the ring is taken as stopped
  parameter real KVDD_MHZ_V = 0.0      // > 0: the supply gain at a lock point, every band
) (
  input  logic [2:0] band,
  input  logic [7:1] fine,
  input  real        vctrl,
  input  real        rail,
  input  real        temp_c,
  output real        f_mhz
);
  real F [0:7];
  real KV[0:7];
  initial begin
    F[0] = `RING_F_BAND0_MHZ;  F[1] = `RING_F_BAND1_MHZ;  F[2] = `RING_F_BAND2_MHZ;
    F[3] = `RING_F_BAND3_MHZ;  F[4] = `RING_F_BAND4_MHZ;  F[5] = `RING_F_BAND5_MHZ;
    F[6] = `RING_F_BAND6_MHZ;  F[7] = `RING_F_BAND7_MHZ;
    KV[0] = `RING_KVCO_BAND0_MHZ_V;  KV[1] = `RING_KVCO_BAND1_MHZ_V;  KV[2] = `RING_KVCO_BAND2_MHZ_V;
    KV[3] = `RING_KVCO_BAND3_MHZ_V;  KV[4] = `RING_KVCO_BAND4_MHZ_V;  KV[5] = `RING_KVCO_BAND5_MHZ_V;
    KV[6] = `RING_KVCO_BAND6_MHZ_V;  KV[7] = `RING_KVCO_BAND7_MHZ_V;
  end

  function automatic real kvdd(input logic [2:0] b);
    if (KVDD_MHZ_V > 0.0) return KVDD_MHZ_V;
    kvdd = `RING_KVDD_BAND0_MHZ_V
           + (`RING_KVDD_BAND7_MHZ_V - `RING_KVDD_BAND0_MHZ_V) * (F[b] - F[0]) / (F[7] - F[0]);
  endfunction

  function automatic real legs(input logic [7:1] code);
    legs = 0.0;
    for (int k = 1; k <= 7; k++) if (code[k] === 1'b1) legs = legs + 1.0;
  endfunction

  real f;
  always @(band or fine or vctrl or rail or temp_c) begin
    if (rail < RAIL_MIN_V || $isunknown(band)) f = 0.0;
    else begin
      f = (F[band] * (1.0 + `RING_FINE_STEP_PCT / 100.0 * (legs(fine) - 3.0))
           + KV[band] * (vctrl - `VWIN_VMID_V))
          * (1.0 + `RING_DRIFT_PCT_PER_C / 100.0 * (temp_c - `CORNER_TEMP_C))
          + kvdd(band) * (rail - `REG_VREG_V);
      if (f < 20.0) f = 20.0;
    end
    f_mhz = f;
  end
endmodule
