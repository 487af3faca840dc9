// ---------------------------------------------------------------------------------------------
// pll_watchdog: loss of the reference, div8 domain
// ---------------------------------------------------------------------------------------------
// The reference comes in as a flop toggled by each of its edges: its level lasts a whole
// reference period, so that div8 sees each change even at N = 16 (div8 twice the reference).
// Limit, while the loop is closed: 1.5 reference periods in div8 periods, from the last whole
// window's count over 16 reference periods (3 x count / 32, rounded up), counted from the last
// synchronised change. While it is open (soft start, search, bypass changes) the ring may run
// anywhere in its range against that count: 31 div8 periods.
module pll_watchdog (
  input  logic       div8,
  input  logic       rst_n,      // already released on div8
  input  logic       ref_tog,    // toggles on each reference edge, sampled as data
  input  logic [7:0] count_last,
  input  logic       closed,     // from ref_clk: pump on
  input  logic       clr,        // from ref_clk: the sequencer has seen ref_lost
  output logic       ref_lost
);
  logic ref_s, ref_d, clr_s, closed_s, ref_edge;
  pll_sync u_ref (.clk(div8), .rst_n(rst_n), .d(ref_tog), .q(ref_s));
  pll_sync u_clr (.clk(div8), .rst_n(rst_n), .d(clr),     .q(clr_s));
  pll_sync u_cls (.clk(div8), .rst_n(rst_n), .d(closed),  .q(closed_s));

  logic [9:0] count3, lim3;
  logic [4:0] limit, left;
  assign lim3 = count3 + 10'd31;

  // limit in two registered steps: the sum and compare miss a 4.3 ns div8 period at the slow
  // corner in one; count_last holds for a whole window, so two cycles' lag is harmless
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      count3 <= 10'd765;                        // 3 x count_last's reset value, 8'hff
      limit  <= 5'h1f;
    end else begin
      count3 <= {count_last, 1'b0} + {2'b00, count_last};
      limit  <= closed_s ? lim3[9:5] : 5'h1f;
    end
  assign ref_edge = ref_s != ref_d;             // synchronised reference edge

  // periods left, loaded at each edge: a zero test in place of a compare, for the same 4.3 ns
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      ref_d    <= 1'b0;
      left     <= 5'h1f;
      ref_lost <= 1'b0;
    end else begin
      ref_d <= ref_s;
      if (ref_edge)           left <= limit;
      else if (left != 5'd0)  left <= left - 5'd1;
      if (clr_s && ref_edge)  ref_lost <= 1'b0;   // each edge while the request stands
      else if (left == 5'd0)  ref_lost <= 1'b1;
    end
endmodule
