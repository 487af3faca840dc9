// ---------------------------------------------------------------------------------------------
// reserve_rn: tracking reserve against the ring's drift
// ---------------------------------------------------------------------------------------------
// At each ratio the lock point lies where the nearer band of the search meets the target at
// fine 3. Reserve up: (vhi - vlock) Kvco / f + 4 legs; down: (vlock - vlo) Kvco / f + 3 legs.
// Drift: the ring's fixed-code drift over -40 to 125 C. Asserted: each reserve >= 1.2 x drift.
`include "corner.svh"
`timescale 1ns/1ps
module reserve_rn;
  real F [0:7];
  real KV[0:7];
  real worst_pct, drift_pct;
  int  misses;

  initial begin
    real target, vlock, up, down, err, best_err;
    int  b;
    F[0] = `RING_F_BAND0_MHZ;  F[1] = `RING_F_BAND1_MHZ;  F[2] = `RING_F_BAND2_MHZ;
    F[3] = `RING_F_BAND3_MHZ;  F[4] = `RING_F_BAND4_MHZ;  F[5] = `RING_F_BAND5_MHZ;
    F[6] = `RING_F_BAND6_MHZ;  F[7] = `RING_F_BAND7_MHZ;
    KV[0] = `RING_KVCO_BAND0_MHZ_V;  KV[1] = `RING_KVCO_BAND1_MHZ_V;  KV[2] = `RING_KVCO_BAND2_MHZ_V;
    KV[3] = `RING_KVCO_BAND3_MHZ_V;  KV[4] = `RING_KVCO_BAND4_MHZ_V;  KV[5] = `RING_KVCO_BAND5_MHZ_V;
    KV[6] = `RING_KVCO_BAND6_MHZ_V;  KV[7] = `RING_KVCO_BAND7_MHZ_V;
    drift_pct = `RING_DRIFT_PCT_PER_C * 165.0;
    worst_pct = 1.0e9;
    misses    = 0;
    for (int n = 16; n <= 32; n += 8) begin
      target   = 25.0 * n;
      b        = 0;
      best_err = 1.0e9;
      for (int k = 0; k < 8; k++) begin
        err = (F[k] > target) ? F[k] - target : target - F[k];
        if (err < best_err) begin best_err = err; b = k; end
      end
      vlock = `VWIN_VMID_V + (target - F[b]) / KV[b];
      up    = (`VWIN_VHI_V - vlock) * KV[b] / target * 100.0 + 4.0 * `RING_FINE_STEP_PCT;
      down  = (vlock - `VWIN_VLO_V) * KV[b] / target * 100.0 + 3.0 * `RING_FINE_STEP_PCT;
      $display("model: reserve N=%0d band=%0d vlock_v=%.3f up_pct=%.1f down_pct=%.1f drift_pct=%.1f",
               n, b, vlock, up, down, drift_pct);
      if (up < worst_pct)   worst_pct = up;
      if (down < worst_pct) worst_pct = down;
      assert (up >= 1.2 * drift_pct && down >= 1.2 * drift_pct)
        else begin
          misses++;
          $display("model: ASSERT tracking_reserve N=%0d %.1f%% below 1.2 x drift %.1f%%",
                   n, (up < down) ? up : down, drift_pct);
        end
    end
    $display("model: tracking_reserve_pct = %.2f", worst_pct);
    $display("model: drift_pct = %.2f", drift_pct);
  end
endmodule
