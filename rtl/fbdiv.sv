// ---------------------------------------------------------------------------------------------
// fbdiv: feedback counter of 2, 3 or 4 on div8
// ---------------------------------------------------------------------------------------------
module fbdiv (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] ratio,
  output logic       fb
);
  // reset: asynchronous assert, release on the second div8 edge
  logic [1:0] rst_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  logic rst_i_n;
  assign rst_i_n = rst_sync[1];

  // ratio into div8. Cleared by rst_n itself, not the synchronised reset, so that the code is
  // valid at the first terminal count after the release. While both bits change (2 -> 1 is
  // 10 -> 01) one period may divide by 2 or 4; pll_ctrl changes ratio only with the pump off.
  logic [1:0] ratio_s1, ratio_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio_s1 <= 2'b00;
      ratio_s2 <= 2'b00;
    end else begin
      ratio_s1 <= ratio;
      ratio_s2 <= ratio_s1;
    end

  // down counter, loaded at 0 with the division less one: /2, /3, /4, /4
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
      fb  <= tc;  // one div8 period high per output period
    end
endmodule
