// ---------------------------------------------------------------------------------------------
// pll_count: div8 counter of the measuring window (div8 domain)
// ---------------------------------------------------------------------------------------------
module pll_count (
  input  logic       div8,
  input  logic       rst_n,     // already released on div8
  input  logic       win_en,    // from ref_clk
  output logic [7:0] count,     // frozen while the window is shut
  output logic [7:0] count_last // the last whole window's count, for the watchdog
);
  logic en_s, en_d;
  pll_sync u_en (.clk(div8), .rst_n(rst_n), .d(win_en), .q(en_s));

  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      en_d       <= 1'b0;
      count      <= 8'd0;
      count_last <= 8'hff;
    end else begin
      en_d <= en_s;
      if (en_s && !en_d)               count <= 8'd1;          // opens: first edge counted
      else if (en_s && count != 8'hff) count <= count + 8'd1;  // saturates
      if (!en_s && en_d)               count_last <= count;    // shuts
    end
endmodule
