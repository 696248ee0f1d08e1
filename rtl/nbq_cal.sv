// Cutoff calibration of the biquad, with start, abort and output gating around the code search.
module nbq_cal #(
  parameter int SETTLE_PERIODS = 8,
  parameter int FIRST_SETTLE_PERIODS = 10,
  parameter int SECOND_SETTLE_PERIODS = 14
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pd,
  input  logic       cmp,
  input  logic       manual,
  input  logic [4:0] code_in,
  output logic [4:0] code,
  output logic       cal,
  output logic       drive,
  output logic       swap,
  output logic       en,
  output logic       done
);

  logic stop;
  logic stop_held;
  logic stop_sync;
  logic hold;
  logic start_sync;
  logic start_previous;
  logic start_edge;
  logic request;
  logic running;
  logic launch;
  logic busy;
  logic [4:0] trial;
  logic [4:0] result;
  logic search_cal;
  logic search_drive;
  logic search_swap;
  logic search_en;

  // ABORT
  // stop_held rises with pd or manual even with the clock stopped and falls three clocks after them.
  // The search state is cleared only by stop_sync, a second synchroniser, so that an asynchronous pd
  // never reaches the D input of a search or result register. The third release flop makes stop_sync
  // rise before stop_held falls after a pd pulse shorter than a clock, so that hold has no gap.
  assign stop = pd | manual;

  nbq_sync #(.RESET(1'b1), .STAGES(3)) stop_release (
    .clk  (clk),
    .rst_n(rst_n & ~stop),
    .d    (1'b0),
    .q    (stop_held)
  );

  nbq_sync #(.RESET(1'b1)) stop_synchroniser (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (stop_held),
    .q    (stop_sync)
  );

  assign hold = stop | stop_held | stop_sync;

  // START EDGE
  // Reset to high, so that a start held high through reset begins no search.
  nbq_sync #(.RESET(1'b1)) start_synchroniser (
    .clk  (clk),
    .rst_n(rst_n),
    .d    (start),
    .q    (start_sync)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_previous <= 1'b1;
    else start_previous <= start_sync;
  end

  assign start_edge = start_sync & ~start_previous;

  // START REQUEST
  // A start edge seen while no search runs is kept until stop_sync falls, so that a start raised as pd or
  // manual falls, or raised during them and still high when stop_held falls, launches one search. A start
  // that falls again while stop_held is high is dropped with its request. stop_held changes the request
  // only while stop_sync blocks the launch, so its asynchronous rise reaches no search register.
  assign running = busy & ~stop_sync;
  assign launch = (request | start_edge) & ~stop_sync & ~busy;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) request <= 1'b0;
    else if (running | launch) request <= 1'b0;
    else if (stop_held & ~start_sync) request <= 1'b0;
    else if (start_edge) request <= 1'b1;
  end

  // SEARCH
  nbq_cal_search #(
    .SETTLE_PERIODS       (SETTLE_PERIODS),
    .FIRST_SETTLE_PERIODS (FIRST_SETTLE_PERIODS),
    .SECOND_SETTLE_PERIODS(SECOND_SETTLE_PERIODS)
  ) search (
    .clk      (clk),
    .rst_n    (rst_n),
    .clear    (stop_sync),
    .stop_held(stop_held),
    .launch   (launch),
    .cmp      (cmp),
    .busy     (busy),
    .trial    (trial),
    .result   (result),
    .cal      (search_cal),
    .drive    (search_drive),
    .swap     (search_swap),
    .en       (search_en),
    .done     (done)
  );

  // OUTPUT GATING
  assign cal = search_cal & ~hold;
  assign drive = search_drive & ~hold;
  assign swap = search_swap & ~hold;
  assign en = search_en & ~hold;
  assign code = manual ? code_in : ((busy & ~hold) ? trial : result);

endmodule
