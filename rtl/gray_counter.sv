module gray_counter (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  // the gray code leaves a flop, so one bit moves per edge into the other domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
