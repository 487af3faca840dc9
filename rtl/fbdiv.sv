// fbdiv: the feedback counter of chargetileclock (architecture, "Blocks and budgets").
// clk is div8, the ring divided by 8 (100 MHz at 800 MHz out, at most about 150 MHz in bypass).
// The counter divides div8 by 2, 3 or 4 (ratio 0, 1, 2: N = 16, 24, 32 overall); ratio 3 is
// refused by pll_ctrl and divides by 4 here. fb is a flop's output, high for one div8 period
// once every output period; its rising edge (re-timed) is what the PFD compares.
//
// rst_n comes asynchronously from ref_clk's domain: two flops give an asynchronous assert and a
// release synchronous to div8. ratio comes from ref_clk's register: two flops re-sample it in the
// div8 domain, and the counter reads it only at the terminal count, so a change takes effect at a
// period boundary. While both ratio bits change (2 -> 1 is 10 -> 01) one period may divide by the
// code of a half-caught pair (2 or 4); pll_ctrl changes ratio with the pump off, before a search.
module fbdiv (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] ratio,
  output logic       fb
);
  // Reset synchroniser: cleared at once by rst_n, released two div8 edges after rst_n rises.
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic rst_i_n;
  assign rst_i_n = rst_sync[1];

  // ratio re-sampled in the div8 domain. Cleared by rst_n itself (not the synchronised reset),
  // so that the sampled code is already valid at the first terminal count after the release.
  logic [1:0] ratio_s1, ratio_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio_s1 <= 2'b00;
      ratio_s2 <= 2'b00;
    end else begin
      ratio_s1 <= ratio;
      ratio_s2 <= ratio_s1;
    end

  // Down counter: at the terminal count (0) it loads the division minus one, read from the
  // sampled ratio: 0 -> 1 (/2), 1 -> 2 (/3), 2 and 3 -> 3 (/4).
  logic [1:0] cnt, load;
  logic       tc;
  assign tc   = (cnt == 2'd0);
  assign load = {ratio_s2[1] | ratio_s2[0], ratio_s2[1] | ~ratio_s2[0]};

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      cnt <= 2'd0;
      fb  <= 1'b0;
    end else begin
      cnt <= tc ? load : cnt - 2'd1;
      fb  <= tc;  // high in the div8 period after the terminal count: one rise per output period
    end
endmodule
