// ---------------------------------------------------------------------------------------------
// fbdiv_tb: the feedback counter in Icarus
// ---------------------------------------------------------------------------------------------
`timescale 1ns/1ps
module fbdiv_tb;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [1:0] ratio = 2'd2;
  logic fb;
  int failures = 0;

  fbdiv dut (.clk(clk), .rst_n(rst_n), .ratio(ratio), .fb(fb));

  always #5 clk = ~clk;  // div8 at 100 MHz

  // Every rising edge of clk: count the periods between fb rises and the length of fb high.
  int since_rise = -1, high_len = 0;
  int periods[$];
  always @(posedge clk) begin
    #1;  // after the flops have switched
    if (rst_n && $isunknown(fb)) begin
      failures++; $display("FAIL t=%0t fb is X after reset", $time);
    end
    if (fb === 1'b1) high_len++;
    else if (high_len != 0) begin
      if (high_len != 1) begin
        failures++; $display("FAIL t=%0t fb high for %0d div8 periods", $time, high_len);
      end
      high_len = 0;
    end
    if (since_rise >= 0) since_rise++;
    if (fb === 1'b1 && high_len == 1) begin
      if (since_rise > 0) periods.push_back(since_rise);
      since_rise = 0;
    end
  end

  // Runs n fb periods at code r and checks each; skip the first (it may still hold the old code).
  task automatic expect_div(input logic [1:0] r, input int d);
    int p;
    ratio = r;
    repeat (3) @(posedge fb);
    #2 periods.delete();  // after the sampling at +1 ns of the edge that fb rose on
    repeat (6) @(posedge fb);
    #2;
    if (periods.size() != 6) begin
      failures++; $display("FAIL ratio %0d: %0d periods seen, 6 expected", r, periods.size());
    end
    foreach (periods[i]) if (periods[i] != d) begin
      failures++; $display("FAIL ratio %0d: period of %0d div8, %0d expected", r, periods[i], d);
    end
    $display("ratio %0d: %0d periods of %0d div8 checked", r, periods.size(), d);
  endtask

  initial begin
    // Reset held: fb low. Release between clock edges; fb must stay low for two edges
    // (the synchroniser) and then rise once at the first terminal count.
    repeat (3) @(posedge clk);
    if (fb !== 1'b0) begin failures++; $display("FAIL fb not low in reset"); end
    #2 rst_n = 1'b1;
    @(posedge clk); #1;
    if (fb !== 1'b0) begin failures++; $display("FAIL fb rose one edge after release"); end
    @(posedge clk); #1;
    if (fb !== 1'b0) begin failures++; $display("FAIL fb rose two edges after release"); end

    expect_div(2'd2, 4);
    expect_div(2'd1, 3);
    expect_div(2'd0, 2);
    expect_div(2'd3, 4);  // refused code, taken as /4
    expect_div(2'd0, 2);

    // A change in mid-period: no period shorter than min(old, new) divisions.
    ratio = 2'd2;
    repeat (4) @(posedge fb);
    #2 periods.delete();
    @(posedge fb); repeat (2) @(posedge clk); #3 ratio = 2'd0;
    repeat (5) @(posedge fb);
    #2;
    foreach (periods[i]) if (periods[i] != 4 && periods[i] != 2) begin
      failures++; $display("FAIL change 2 -> 0: period of %0d div8", periods[i]);
    end
    if (periods[periods.size()-1] != 2) begin
      failures++; $display("FAIL change 2 -> 0 not taken");
    end

    // Asynchronous assert: fb and the count clear with no clock edge.
    @(posedge fb); #2 rst_n = 1'b0; #1;
    if (fb !== 1'b0) begin failures++; $display("FAIL fb not cleared at once by rst_n"); end
    #20;

    $display("fbdiv_tb failures = %0d", failures);
    if (failures != 0) $fatal(1, "fbdiv_tb failed");
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL time-out"); $display("fbdiv_tb failures = %0d", failures + 1);
    $fatal(1, "fbdiv_tb time-out");
  end
endmodule
