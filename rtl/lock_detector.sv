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
  logic       outside_two;

  // feedback minus reference edges since the start of acquire
  assign difference_next = difference + {4'd0, feedback_step} - 8'd1;
  assign offset          = difference_next - anchor;
  assign outside_two     = $signed(offset) > 8'sd2 || $signed(offset) < -8'sd2;

  // Lock needs 128 cycles in a row with one feedback edge each, so a loop 1/128
  // (0.78%) or more off frequency always slips inside the window. In lock the
  // anchor stays, and the difference may drift by 2 edges.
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
      end else if (feedback_step != 4'd1) begin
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
