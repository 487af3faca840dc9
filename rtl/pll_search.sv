// ---------------------------------------------------------------------------------------------
// pll_search: band search, successive approximation on band[2:0]
// ---------------------------------------------------------------------------------------------
// Three windows decide band[2], band[1], band[0] (count above target: too fast, bit cleared); a
// fourth measures the neighbour not yet measured and the nearer of the two is kept. An end band
// that misses its target is kept.
module pll_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,       // one cycle
  input  logic       done_win,    // window result
  input  logic [7:0] count,
  input  logic [7:0] target,      // 2N
  output logic [2:0] band,
  output logic       done         // one cycle
);
  logic       busy;
  logic [1:0] step;
  logic [2:1] kept;               // bits decided so far
  logic [2:0] other;              // band measured in the fourth window
  logic [7:0] c_last;             // count of the third window's trial band
  logic       last_kept;          // third trial kept its bit

  logic       fast;
  logic [7:0] err_now, err_last;
  assign fast     = count > target;
  assign err_now  = fast ? count - target : target - count;
  assign err_last = (c_last > target) ? c_last - target : target - c_last;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band      <= 3'd4;
      step      <= 2'd0;
      kept      <= 2'd0;
      other     <= 3'd0;
      c_last    <= 8'd0;
      last_kept <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        band <= 3'd4;
        kept <= 2'd0;
        step <= 2'd0;
        busy <= 1'b1;
      end else if (busy && done_win)
        case (step)
          2'd0: begin
            kept <= {~fast, 1'b0};
            band <= {~fast, 2'b10};
            step <= 2'd1;
          end
          2'd1: begin
            kept <= {kept[2], ~fast};
            band <= {kept[2], ~fast, 1'b1};
            step <= 2'd2;
          end
          2'd2: begin
            c_last    <= count;
            last_kept <= ~fast;
            step      <= 2'd3;
            if (!fast && kept[2:1] == 2'b11) begin
              band <= 3'd7;                     // band 7 kept: no neighbour above
              busy <= 1'b0;
              done <= 1'b1;
            end else if (!fast) begin
              band  <= {kept[2:1], 1'b1} + 3'd1;  // measure the band above
              other <= {kept[2:1], 1'b1} + 3'd1;
            end else begin
              band  <= {kept[2:1], 1'b0};        // measure the band below the trial
              other <= {kept[2:1], 1'b0};
            end
          end
          default: begin
            // nearer of the two; a tie keeps the slower
            if (err_now < err_last || (err_now == err_last && (last_kept ? 1'b0 : 1'b1)))
              band <= other;
            else
              band <= last_kept ? other - 3'd1 : other + 3'd1;
            busy <= 1'b0;
            done <= 1'b1;
          end
        endcase
    end
endmodule
