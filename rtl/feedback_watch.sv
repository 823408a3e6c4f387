module feedback_watch (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] feedback_gray,
  output logic [3:0] feedback_step,
  output logic       feedback_stopped
);

  localparam logic [3:0] IDLE_LIMIT = 4'd12;

  logic [3:0] sampled;
  logic [3:0] count;
  logic [3:0] previous;
  logic [3:0] idle;

  synchroniser #(.WIDTH(4)) u_sync (
    .clk  (ref_clk),
    .rst_n(rst_n),
    .d    (feedback_gray),
    .q    (sampled)
  );

  // gray to binary
  assign count[3] = sampled[3];
  assign count[2] = count[3] ^ sampled[2];
  assign count[1] = count[2] ^ sampled[1];
  assign count[0] = count[1] ^ sampled[0];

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
      end else if (idle != IDLE_LIMIT) begin
        idle <= idle + 4'd1;
        if (idle == IDLE_LIMIT - 4'd1) feedback_stopped <= 1'b1;
      end
    end
  end

endmodule
