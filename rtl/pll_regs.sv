// ---------------------------------------------------------------------------------------------
// pll_regs: register block
// ---------------------------------------------------------------------------------------------
// A write whose ratio is 3 is refused whole. While busy (reset, soft start, a bypass change), and
// on the cycle after a write took effect (the sequencer acts on it then; its busy follows a cycle
// later), a write waits in one pending slot, a later one replacing it, and is applied when both end.
module pll_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr,
  input  logic [1:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       busy,
  input  logic [7:0] status,
  input  logic [2:0] fine_cnt,
  output logic       enable,
  output logic       bypass,
  output logic [1:0] ratio,
  output logic [1:0] trim,
  output logic       applied,     // one cycle: a write took effect
  output logic       chg_bypass,
  output logic       chg_ratio
);
  logic       wr_ok;
  logic       pend;
  logic [5:0] pend_data, new_data, cur;
  assign wr_ok = wr && addr == 2'd0 && wdata[3:2] != 2'd3;
  assign cur   = {trim, ratio, bypass, enable};

  logic apply;
  assign apply    = !busy && !applied && (wr_ok || pend);
  assign new_data = wr_ok ? wdata[5:0] : pend_data;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {trim, ratio, bypass, enable} <= {2'd0, 2'd2, 1'b0, 1'b1};
      pend       <= 1'b0;
      pend_data  <= 6'd0;
      applied    <= 1'b0;
      chg_bypass <= 1'b0;
      chg_ratio  <= 1'b0;
    end else begin
      applied    <= apply;
      chg_bypass <= apply && new_data[1]   != bypass;
      chg_ratio  <= apply && new_data[3:2] != ratio;
      if (apply) begin
        {trim, ratio, bypass, enable} <= new_data;
        pend <= 1'b0;
      end else if (wr_ok) begin
        pend      <= 1'b1;
        pend_data <= wdata[5:0];
      end
    end

  always_comb
    case (addr)
      // 0 control: [0] enable, [1] bypass, [3:2] ratio, [5:4] trim
      // 1 status:  [0] lock, [1] cal_fail, [2] track_limit, [3] ref_lost, [6:4] band
      // 2 fine:    [2:0] legs on
      2'd0:    rdata = {2'b00, cur};
      2'd1:    rdata = status;
      2'd2:    rdata = {5'd0, fine_cnt};
      default: rdata = 8'd0;
    endcase
endmodule
