// ---------------------------------------------------------------------------------------------
// pll_window: measuring window on ref_clk
// ---------------------------------------------------------------------------------------------
// settle, then the window open for 16 reference cycles, shut, and the frozen count read two
// cycles later; repeats while run is high. A window once open runs its 16 cycles, so that every
// window the div8 domain sees is whole; one that run left is not reported.
module pll_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [3:0] settle,     // reference cycles before each window
  input  logic [7:0] count,      // from the div8 domain, frozen while shut
  output logic       win_en,
  output logic       done,       // one cycle, with result
  output logic [7:0] result
);
  typedef enum logic [1:0] {W_SETTLE, W_OPEN, W_SHUT} wstate_t;
  wstate_t    st;
  logic [4:0] t;
  logic       live;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st     <= W_SETTLE;
      t      <= 5'd0;
      live   <= 1'b0;
      win_en <= 1'b0;
      done   <= 1'b0;
      result <= 8'd0;
    end else begin
      done <= 1'b0;
      if (!run) live <= 1'b0;
      case (st)
        W_SETTLE:
          if (!run) t <= 5'd0;
          else if (t >= {1'b0, settle}) begin
            st     <= W_OPEN;
            t      <= 5'd1;
            live   <= 1'b1;
            win_en <= 1'b1;
          end else t <= t + 5'd1;
        W_OPEN:
          if (t == 5'd16) begin
            st     <= W_SHUT;
            t      <= 5'd1;
            win_en <= 1'b0;
          end else t <= t + 5'd1;
        default:
          if (t == 5'd2) begin
            result <= count;
            done   <= live && run;
            st     <= W_SETTLE;
            t      <= 5'd1;
          end else t <= t + 5'd1;
      endcase
    end
endmodule
