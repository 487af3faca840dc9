// ---------------------------------------------------------------------------------------------
// pll_sync: two-flop synchroniser
// ---------------------------------------------------------------------------------------------
module pll_sync #(
  parameter int  W    = 1,
  parameter logic INIT = 1'b0
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= {W{INIT}};
      q  <= {W{INIT}};
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
