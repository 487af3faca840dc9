// ---------------------------------------------------------------------------------------------
// pll_rstsync: reset, asynchronous assert and synchronous release
// ---------------------------------------------------------------------------------------------
module pll_rstsync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1         <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      s1         <= 1'b1;
      rst_sync_n <= s1;
    end
endmodule
