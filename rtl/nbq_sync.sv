// Synchroniser of two or more flops that resets asynchronously to a chosen level.
module nbq_sync #(
  parameter bit RESET = 1'b0,
  parameter int STAGES = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [STAGES-1:0] stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stage <= {STAGES{RESET}};
    else stage <= {stage[STAGES-2:0], d};
  end

  assign q = stage[STAGES-1];

endmodule
