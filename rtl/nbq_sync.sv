// Two-flop synchroniser that resets asynchronously to a chosen level.
module nbq_sync #(
  parameter bit RESET = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= RESET;
      q <= RESET;
    end else begin
      first <= d;
      q <= first;
    end
  end

endmodule
