// ---------------------------------------------------------------------------------------------
// pll_lockdet: lock and loss of lock
// ---------------------------------------------------------------------------------------------
// Lock: count within 1 of target in two windows running, and lw quiet for 16 cycles.
// Loss: count off by more than 2 in two windows running, or lw for 8 cycles running; lw does
// not count towards loss while blank is high (after a fine step).
module pll_lockdet (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,     // loop closed
  input  logic       done_win,
  input  logic [7:0] count,
  input  logic [7:0] target,
  input  logic       lw,         // synchronised
  input  logic       blank,
  output logic       lock_ok,    // lock criterion met
  output logic       loss        // loss criterion met
);
  logic [7:0] err;
  assign err = (count > target) ? count - target : target - count;

  logic [1:0] near_run, far_run;
  logic [4:0] quiet;
  logic [3:0] lw_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      near_run <= 2'd0;
      far_run  <= 2'd0;
      quiet    <= 5'd0;
      lw_run   <= 4'd0;
    end else if (!active) begin
      near_run <= 2'd0;
      far_run  <= 2'd0;
      quiet    <= 5'd0;
      lw_run   <= 4'd0;
    end else begin
      if (done_win) begin
        near_run <= (err <= 8'd1) ? (near_run == 2'd2 ? 2'd2 : near_run + 2'd1) : 2'd0;
        far_run  <= (err >  8'd2) ? (far_run  == 2'd2 ? 2'd2 : far_run  + 2'd1) : 2'd0;
      end
      quiet  <= lw ? 5'd0 : (quiet == 5'd16 ? 5'd16 : quiet + 5'd1);
      lw_run <= (lw && !blank) ? (lw_run == 4'd8 ? 4'd8 : lw_run + 4'd1) : 4'd0;
    end

  assign lock_ok = near_run == 2'd2 && quiet == 5'd16;
  assign loss    = far_run == 2'd2 || lw_run == 4'd8;
endmodule
