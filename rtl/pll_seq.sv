// ---------------------------------------------------------------------------------------------
// pll_seq: mode sequencer
// ---------------------------------------------------------------------------------------------
module pll_seq #(
  parameter int SS_CYC  = 63,    // one soft-start tap: 2.5 us of ref_clk, rounded up
  parameter int US1_CYC = 25     // 1 us
) (
  input  logic       clk,
  input  logic       rst_n,
  // registers
  input  logic       enable,
  input  logic       bypass,
  input  logic [1:0] ratio,
  input  logic       applied,
  input  logic       chg_bypass,
  input  logic       chg_ratio,
  output logic       busy,
  // measuring, search, lock, tracking
  input  logic       search_done,
  input  logic       done_win,
  input  logic       lock_ok,
  input  logic       loss,
  input  logic       ref_lost_s,
  output logic       search_start,
  output logic       win_run,
  output logic [3:0] win_settle,
  output logic       track_init,
  output logic       track_run,
  output logic       det_active,
  output logic       wd_clr,
  // codes
  output logic [1:0] ratio_out,
  output logic       ldo_en,
  output logic [1:0] ss,
  output logic       byp,
  output logic       vwin_en,
  output logic       pump_en,
  output logic       preset,
  output logic       pfd_hold,
  output logic       lock,
  output logic       cal_fail,
  output logic       ref_lost_st
);
  typedef enum logic [3:0] {
    S_OFF, S_SS, S_BYPSW, S_BYPW, S_SETTLE, S_SEARCH, S_LOCKWAIT, S_LOCKED, S_CALFAIL
  } state_t;
  state_t     st;
  logic [6:0] t;
  logic [3:0] wins;
  logic       retried;

  assign busy       = st == S_SS || st == S_BYPSW || st == S_BYPW || (st == S_OFF && enable);
  assign win_run    = st == S_SEARCH || st == S_LOCKWAIT || st == S_LOCKED;
  assign win_settle = st == S_SEARCH ? 4'd8 : 4'd0;
  assign det_active = st == S_LOCKWAIT || st == S_LOCKED;
  assign track_run  = st == S_LOCKED;

  logic searching;
  assign searching = st == S_SETTLE || st == S_SEARCH || st == S_LOCKWAIT || st == S_LOCKED;

  // Entering the search: pump off, preset on, PFD held, fine back to 3, 1 us to settle.
  task automatic go_search();
    st           <= S_SETTLE;
    t            <= 7'd0;
    pump_en      <= 1'b0;
    preset       <= 1'b1;
    pfd_hold     <= 1'b1;
    lock         <= 1'b0;
    cal_fail     <= 1'b0;
    search_start <= 1'b1;
    track_init   <= 1'b1;
  endtask

  task automatic go_open();       // loop open, codes kept
    pump_en  <= 1'b0;
    preset   <= 1'b1;
    pfd_hold <= 1'b1;
    lock     <= 1'b0;
    cal_fail <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st           <= S_OFF;
      t            <= 7'd0;
      wins         <= 4'd0;
      retried      <= 1'b0;
      ratio_out    <= 2'd2;
      ldo_en       <= 1'b0;
      ss           <= 2'd0;
      byp          <= 1'b0;
      vwin_en      <= 1'b0;
      pump_en      <= 1'b0;
      preset       <= 1'b1;
      pfd_hold     <= 1'b1;
      lock         <= 1'b0;
      cal_fail     <= 1'b0;
      ref_lost_st  <= 1'b0;
      search_start <= 1'b0;
      track_init   <= 1'b0;
      wd_clr       <= 1'b0;
    end else begin
      search_start <= 1'b0;
      track_init   <= 1'b0;
      wd_clr       <= ref_lost_s;
      if (ref_lost_s) ref_lost_st <= 1'b1;
      if (st == S_OFF || st == S_SS || st == S_BYPW || st == S_SETTLE) ratio_out <= ratio;

      if (!busy && applied && !enable) begin
        st      <= S_OFF;
        go_open();
        ldo_en  <= 1'b0;
        vwin_en <= 1'b0;
        byp     <= 1'b0;
        ss      <= 2'd0;
      end else if (!busy && applied && chg_bypass && st != S_OFF) begin
        st <= S_BYPSW;
        go_open();
      end else if (!busy && applied && (chg_ratio || st == S_CALFAIL) && st != S_OFF) begin
        go_search();
        retried <= 1'b0;
      end else if (searching && ref_lost_s) begin
        go_search();                 // the reference is back: search again
        retried <= 1'b0;
      end else
        case (st)
          S_OFF:
            if (enable) begin
              ldo_en  <= 1'b1;
              vwin_en <= 1'b1;
              t       <= 7'd0;
              if (bypass) begin
                byp <= 1'b1;
                ss  <= 2'd3;
                st  <= S_BYPW;
              end else begin
                ss <= 2'd0;
                st <= S_SS;
              end
            end
          S_SS:
            if (t == 7'(SS_CYC - 1)) begin
              t <= 7'd0;
              if (ss == 2'd3) begin
                go_search();
                retried <= 1'b0;
              end else ss <= ss + 2'd1;
            end else t <= t + 7'd1;
          S_BYPSW: begin             // pump off and preset on took effect a cycle ago
            byp <= bypass;
            t   <= 7'd0;
            if (bypass) begin
              ss <= 2'd3;
              st <= S_BYPW;
            end else begin
              ss <= 2'd0;
              st <= S_SS;
            end
          end
          S_BYPW:
            if (t == 7'(US1_CYC - 1)) begin
              go_search();
              retried <= 1'b0;
            end else t <= t + 7'd1;
          S_SETTLE:
            if (t == 7'(US1_CYC - 1)) st <= S_SEARCH;
            else t <= t + 7'd1;
          S_SEARCH:
            if (search_done) begin   // close: preset off, pump on, PFD released on this edge
              st       <= S_LOCKWAIT;
              wins     <= 4'd0;
              preset   <= 1'b0;
              pump_en  <= 1'b1;
              pfd_hold <= 1'b0;
            end
          S_LOCKWAIT:
            if (lock_ok) begin
              st          <= S_LOCKED;
              lock        <= 1'b1;
              retried     <= 1'b0;
              ref_lost_st <= 1'b0;
            end else if (wins == 4'd8) begin
              if (!retried) begin
                go_search();
                retried <= 1'b1;
              end else begin
                st       <= S_CALFAIL;
                go_open();
                cal_fail <= 1'b1;
              end
            end else if (done_win) wins <= wins + 4'd1;
          S_LOCKED:
            if (loss) begin
              st   <= S_LOCKWAIT;
              lock <= 1'b0;
              wins <= 4'd0;
            end
          default: ;                 // S_CALFAIL: held until a write or reset
        endcase
    end
endmodule
