module reference_watch (
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic [3:0] reference_gray,
  output logic       reference_lost
);

  localparam logic [1:0] MISS_LIMIT   = 2'd3;
  localparam logic [2:0] SEEN_CHANGES = 3'd7;

  logic [3:0] sampled;
  logic [3:0] previous;
  logic [1:0] misses;
  logic [2:0] seen;

  synchroniser #(.WIDTH(4)) u_sync (
    .clk  (fb_clk),
    .rst_n(rst_n),
    .d    (reference_gray),
    .q    (sampled)
  );

  // a lost reference is cleared only after 8 changes, so the reference domain
  // still sees the flag for several of its own cycles once its clock returns
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      previous       <= '0;
      misses         <= MISS_LIMIT;
      seen           <= '0;
      reference_lost <= 1'b1;
    end else begin
      previous <= sampled;
      if (sampled != previous) begin
        misses <= '0;
        if (reference_lost) begin
          seen <= seen + 3'd1;
          if (seen == SEEN_CHANGES) reference_lost <= 1'b0;
        end
      end else if (misses != MISS_LIMIT) begin
        misses <= misses + 2'd1;
        if (misses == MISS_LIMIT - 2'd1) begin
          reference_lost <= 1'b1;
          seen           <= '0;
        end
      end
    end
  end

endmodule
