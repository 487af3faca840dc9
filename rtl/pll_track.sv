// ---------------------------------------------------------------------------------------------
// pll_track: drift tracking on the fine bank
// ---------------------------------------------------------------------------------------------
// vhi adds a leg, vlo removes one, at most one step per 64 reference cycles; blank is high for
// the 64 cycles after a step; track_limit when a step is asked for beyond an end of the bank.
module pll_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       init,       // back to 3 legs
  input  logic       run,        // locked
  input  logic       vhi,        // synchronised
  input  logic       vlo,
  output logic [2:0] fine_cnt,
  output logic       blank,
  output logic       track_limit
);
  logic [6:0] since;             // reference cycles since the last step, held at 64
  logic       may;
  assign may   = since == 7'd64;
  assign blank = !may;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fine_cnt    <= 3'd3;
      since       <= 7'd64;
      track_limit <= 1'b0;
    end else if (init) begin
      fine_cnt    <= 3'd3;
      since       <= 7'd64;
      track_limit <= 1'b0;
    end else begin
      if (!may) since <= since + 7'd1;
      if (run && may) begin
        if (vhi && !vlo) begin
          if (fine_cnt != 3'd7) begin
            fine_cnt    <= fine_cnt + 3'd1;
            since       <= 7'd0;
            track_limit <= 1'b0;
          end else track_limit <= 1'b1;
        end else if (vlo && !vhi) begin
          if (fine_cnt != 3'd0) begin
            fine_cnt    <= fine_cnt - 3'd1;
            since       <= 7'd0;
            track_limit <= 1'b0;
          end else track_limit <= 1'b1;
        end
      end
    end
endmodule
