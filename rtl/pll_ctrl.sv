// ---------------------------------------------------------------------------------------------
// pll_ctrl: registers, sequencer, search, lock, drift tracking, watchdog
// ---------------------------------------------------------------------------------------------
module pll_ctrl (
  input  logic       ref_clk,     // 25 MHz
  input  logic       rst_n,
  input  logic       div8,        // ring / 8, asynchronous to ref_clk
  input  logic       vhi,
  input  logic       vlo,
  input  logic       lw,
  input  logic       wr,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [2:0] band,
  output logic [7:1] fine,
  output logic [1:0] ratio,       // to fbdiv
  output logic       n24,
  output logic       n32,
  output logic       trim0,
  output logic       trim1,
  output logic       pump_en,
  output logic       preset,
  output logic       pfd_hold,
  output logic       ldo_en,
  output logic       ss0,
  output logic       ss1,
  output logic       byp,
  output logic       vwin_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       track_limit,
  output logic       ref_lost
);
  // ---- resets
  logic rst_r_n, rst_d_n;
  pll_rstsync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_r_n));
  pll_rstsync u_rst_div (.clk(div8),    .rst_n(rst_n), .rst_sync_n(rst_d_n));

  // ---- inputs into ref_clk
  logic vhi_s, vlo_s, lw_s, ref_lost_s;
  logic ref_lost_d8;
  pll_sync #(.W(4)) u_in (.clk(ref_clk), .rst_n(rst_r_n),
                          .d({vhi, vlo, lw, ref_lost_d8}), .q({vhi_s, vlo_s, lw_s, ref_lost_s}));

  // ---- registers
  logic       enable, bypass, applied, chg_bypass, chg_ratio, busy;
  logic [1:0] ratio_reg, trim;
  logic [2:0] fine_cnt;
  logic       lock_q, cal_fail_q, ref_lost_st;
  logic [7:0] status;
  assign status = {1'b0, band, ref_lost_s | ref_lost_st, track_limit, cal_fail,   // ref_clk flags
                   lock_q & ~ref_lost_s};

  pll_regs u_regs (
    .clk(ref_clk), .rst_n(rst_r_n), .wr, .addr, .wdata, .rdata, .busy, .status, .fine_cnt,
    .enable, .bypass, .ratio(ratio_reg), .trim, .applied, .chg_bypass, .chg_ratio);

  // ---- sequencer
  logic       search_start, search_done, win_run, done_win, lock_ok, loss;
  logic       track_init, track_run, det_active, wd_clr, blank, pump_q;
  logic [3:0] win_settle;
  logic [1:0] ss;
  logic [7:0] count, count_last, result, target;
  logic       win_en;

  pll_seq u_seq (
    .clk(ref_clk), .rst_n(rst_r_n), .enable, .bypass, .ratio(ratio_reg), .applied,
    .chg_bypass, .chg_ratio, .busy, .search_done, .done_win, .lock_ok, .loss, .ref_lost_s,
    .search_start, .win_run, .win_settle, .track_init, .track_run, .det_active, .wd_clr,
    .ratio_out(ratio), .ldo_en, .ss, .byp, .vwin_en, .pump_en(pump_q), .preset, .pfd_hold,
    .lock(lock_q), .cal_fail(cal_fail_q), .ref_lost_st);

  // 2N: 32, 48, 64
  always_comb
    case (ratio)
      2'd0:    target = 8'd32;
      2'd1:    target = 8'd48;
      default: target = 8'd64;
    endcase

  pll_window u_win (
    .clk(ref_clk), .rst_n(rst_r_n), .run(win_run), .settle(win_settle), .count,
    .win_en, .done(done_win), .result);

  pll_search u_search (
    .clk(ref_clk), .rst_n(rst_r_n), .start(search_start), .done_win, .count(result), .target,
    .band, .done(search_done));

  pll_lockdet u_det (
    .clk(ref_clk), .rst_n(rst_r_n), .active(det_active), .done_win, .count(result), .target,
    .lw(lw_s), .blank, .lock_ok, .loss);

  pll_track u_track (
    .clk(ref_clk), .rst_n(rst_r_n), .init(track_init), .run(track_run), .vhi(vhi_s), .vlo(vlo_s),
    .fine_cnt, .blank, .track_limit);

  // ---- div8 domain
  logic ref_tog;
  always_ff @(posedge ref_clk or negedge rst_r_n)
    if (!rst_r_n) ref_tog <= 1'b0;
    else          ref_tog <= ~ref_tog;

  pll_count u_count (
    .div8, .rst_n(rst_d_n), .win_en, .count, .count_last);

  pll_watchdog u_wd (
    .div8, .rst_n(rst_d_n), .ref_tog, .count_last, .closed(pump_q), .clr(wd_clr), .ref_lost(ref_lost_d8));

  // ---- codes
  assign fine     = {fine_cnt >= 3'd7, fine_cnt >= 3'd6, fine_cnt >= 3'd5, fine_cnt >= 3'd4,
                     fine_cnt >= 3'd3, fine_cnt >= 3'd2, fine_cnt >= 3'd1};
  assign n24      = ratio == 2'd1;
  assign n32      = ratio == 2'd2;
  assign trim0    = trim[0];
  assign trim1    = trim[1];
  assign ss0      = ss[0];
  assign ss1      = ss[1];
  assign pump_en  = pump_q & ~ref_lost_d8;
  assign lock     = lock_q & ~ref_lost_d8;
  assign cal_fail = cal_fail_q;
  assign ref_lost = ref_lost_d8 | ref_lost_st;
endmodule
