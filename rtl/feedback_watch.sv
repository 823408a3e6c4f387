module feedback_watch (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] feedback_gray,
  input  logic       quick_stop,
  output logic [3:0] feedback_step,
  output logic       feedback_stopped
);

  localparam logic [1:0] QUICK_LIMIT = 2'd2;
  localparam logic [1:0] IDLE_LIMIT  = 2'd3;

  logic [3:0] sampled;
  logic [3:0] count;
  logic [3:0] previous;
  logic [1:0] idle;
  logic [1:0] idle_next;

  // In lock the Gray count moves at the reference's rising edge, so it is
  // sampled on the falling edge, 10 ns from any change. Out of lock one bit
  // may move at the sample, and the half period to the rising edge resolves it.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) sampled <= '0;
    else        sampled <= feedback_gray;
  end

  // gray to binary
  assign count[3] = sampled[3];
  assign count[2] = count[3] ^ sampled[2];
  assign count[1] = count[2] ^ sampled[1];
  assign count[0] = count[1] ^ sampled[0];

  assign idle_next = (idle == IDLE_LIMIT) ? idle : idle + 2'd1;

  // a stop after 2 unchanged samples in trim and ready, 3 elsewhere
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      previous         <= '0;
      feedback_step    <= '0;
      idle             <= IDLE_LIMIT;
      feedback_stopped <= 1'b1;
    end else begin
      previous      <= count;
      feedback_step <= count - previous;
      if (count != previous) begin
        idle             <= '0;
        feedback_stopped <= 1'b0;
      end else begin
        idle             <= idle_next;
        feedback_stopped <= idle_next >= (quick_stop ? QUICK_LIMIT : IDLE_LIMIT);
      end
    end
  end

endmodule
