// ---------------------------------------------------------------------------------------------
// logic_reset_tb: unknown outputs of pll_ctrl after reset
// ---------------------------------------------------------------------------------------------
// Lines: "UNKNOWN phase name[bit]", "reset_tested = N", "reset_unknowns = N", "RESET END".
`timescale 1ns/1ps
module logic_reset_tb;
  logic       ref_clk = 1'b0, div8 = 1'b0, div8_run = 1'b0, rst_n;
  logic       vhi = 1'b0, vlo = 1'b0, lw = 1'b0, wr = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata;
  logic [2:0] band;
  logic [7:1] fine;
  logic [1:0] ratio;
  logic n24, n32, trim0, trim1, pump_en, preset, pfd_hold, ldo_en, ss0, ss1, byp, vwin_en;
  logic lock, cal_fail, track_limit, ref_lost;

  pll_ctrl dut (.*);

  always #20.0 ref_clk = ~ref_clk;
  always #5.0  if (div8_run) div8 = ~div8;

  int unknowns = 0, tested = 0;

  task automatic one(input string phase, input string name, input logic [7:0] v, input int w);
    for (int k = 0; k < w; k++) begin
      tested++;
      if (v[k] !== 1'b0 && v[k] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %s %s[%0d]", phase, name, k);
      end
    end
  endtask

  task automatic all(input string phase);
    for (int a = 0; a < 4; a++) begin
      addr = a[1:0];
      #1;
      one(phase, $sformatf("rdata@%0d", a), rdata, 8);
    end
    one(phase, "band", {5'd0, band}, 3);
    one(phase, "fine", {1'b0, fine}, 7);
    one(phase, "ratio", {6'd0, ratio}, 2);
    one(phase, "n24", {7'd0, n24}, 1);
    one(phase, "n32", {7'd0, n32}, 1);
    one(phase, "trim0", {7'd0, trim0}, 1);
    one(phase, "trim1", {7'd0, trim1}, 1);
    one(phase, "pump_en", {7'd0, pump_en}, 1);
    one(phase, "preset", {7'd0, preset}, 1);
    one(phase, "pfd_hold", {7'd0, pfd_hold}, 1);
    one(phase, "ldo_en", {7'd0, ldo_en}, 1);
    one(phase, "ss0", {7'd0, ss0}, 1);
    one(phase, "ss1", {7'd0, ss1}, 1);
    one(phase, "byp", {7'd0, byp}, 1);
    one(phase, "vwin_en", {7'd0, vwin_en}, 1);
    one(phase, "lock", {7'd0, lock}, 1);
    one(phase, "cal_fail", {7'd0, cal_fail}, 1);
    one(phase, "track_limit", {7'd0, track_limit}, 1);
    one(phase, "ref_lost", {7'd0, ref_lost}, 1);
  endtask

  // in reset with div8 stopped, released with div8 stopped, div8 running
  initial begin
    rst_n = 1'b0;
    #130;
    all("in_reset");
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    all("released");
    div8_run = 1'b1;
    repeat (5) @(negedge ref_clk);
    all("div8_running");
    $display("reset_tested = %0d", tested);
    $display("reset_unknowns = %0d", unknowns);
    $display("RESET END");
    $finish;
  end
endmodule
