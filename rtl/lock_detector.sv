module lock_detector (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] feedback_step,
  output logic       locked,
  output logic       lock_lost
);

  localparam logic [6:0] WINDOW_LAST = 7'd127;

  logic [7:0] difference;
  logic [7:0] difference_next;
  logic [7:0] anchor;
  logic [7:0] offset;
  logic [6:0] window;
  logic       outside_one;
  logic       outside_two;

  // feedback minus reference edges since the start of acquire
  assign difference_next = difference + {4'd0, feedback_step} - 8'd1;
  assign offset          = difference_next - anchor;
  assign outside_one     = $signed(offset) > 8'sd1 || $signed(offset) < -8'sd1;
  assign outside_two     = $signed(offset) > 8'sd2 || $signed(offset) < -8'sd2;

  // Lock means every difference over 128 cycles lies within 1 of the anchor,
  // the difference where the window began. A wider step takes a new anchor, so
  // slips while pulling in are forgotten. After lock the anchor stays, so the
  // 2-edge limit counts every slip since the window began, and a loop 0.5% off
  // frequency leaves it within 600 cycles of the anchor.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      difference <= '0;
      anchor     <= '0;
      window     <= '0;
      locked     <= 1'b0;
      lock_lost  <= 1'b0;
    end else if (!enable) begin
      difference <= '0;
      anchor     <= '0;
      window     <= '0;
      locked     <= 1'b0;
      lock_lost  <= 1'b0;
    end else begin
      difference <= difference_next;
      lock_lost  <= 1'b0;
      if (locked) begin
        if (outside_two) begin
          locked    <= 1'b0;
          lock_lost <= 1'b1;
          anchor    <= difference_next;
          window    <= '0;
        end
      end else if (outside_one) begin
        anchor <= difference_next;
        window <= '0;
      end else if (window == WINDOW_LAST) begin
        locked <= 1'b1;
      end else begin
        window <= window + 7'd1;
      end
    end
  end

endmodule
