// ---------------------------------------------------------------------------------------------
// pll_harness.svh: model around pll_ctrl, reference, writes, reset
// ---------------------------------------------------------------------------------------------
  logic       ref_clk, rst_n, wr;
  logic [1:0] addr;
  logic [7:0] wdata, rdata;
  real        temp_c, vdd, fb_extra_ns;
  logic       lock, cal_fail, track_limit, ref_lost;

  pll_model dut (.ref_clk, .rst_n, .wr, .addr, .wdata, .rdata, .temp_c, .vdd, .fb_extra_ns,
                 .lock, .cal_fail, .track_limit, .ref_lost);

  // ---- reference: 25 MHz, can be stopped
  logic ref_run = 1'b1;
  initial begin
    ref_clk = 1'b0;
    forever begin
      #20.0;
      if (ref_run || ref_clk) ref_clk = ~ref_clk;
    end
  end

  task automatic write(input logic [1:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    addr = a; wdata = d; wr = 1'b1;
    @(negedge ref_clk);
    wr = 1'b0;
  endtask

  task automatic start(input real t_c = 27.0);
    temp_c = t_c; vdd = `CORNER_VDD_V; fb_extra_ns = 0.0;
    wr = 1'b0; addr = 2'd0; wdata = 8'd0;
    rst_n = 1'b0;                          // x -> 0: the asynchronous reset is seen
    #200;
    @(negedge ref_clk) rst_n = 1'b1;
  endtask
