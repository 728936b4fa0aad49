// Counts div4 in its own clock domain and hands clk_ref the number of div4 edges seen in each
// reference cycle. The count is kept in Gray code, so a sample caught mid-change is off by one
// edge at most and that edge turns up in the next cycle instead of being lost. WIDTH only has to
// hold a few reference cycles' worth of edges (7.4 a cycle with the ring at 7.4 GHz).
module freq_counter #(
  parameter int WIDTH = 8
) (
  input  logic             clk_ref,
  input  logic             rst_n,
  input  logic             div4,
  output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] binary, binary_next, gray;
  logic [WIDTH-1:0] gray_sampled, sampled, previous;

  // div4 domain
  assign binary_next = binary + 1'b1;

  // Reset release is not synchronised to div4. That is safe because the first count from zero
  // changes one bit only.
  always_ff @(posedge div4 or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // clk_ref domain
  sync2 #(.WIDTH(WIDTH)) gray_sync (
    .clk  (clk_ref),
    .rst_n(rst_n),
    .d    (gray),
    .q    (gray_sampled)
  );

  always_comb begin
    for (int i = 0; i < WIDTH; i++) sampled[i] = ^(gray_sampled >> i);
  end

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      edges    <= '0;
    end else begin
      previous <= sampled;
      edges    <= sampled - previous;
    end
  end

endmodule
