`timescale 1ns / 1ps

module nbq_cal_reset;

  localparam real CLOCK_NS = 31.25;
  localparam int SEARCH_WAIT = 4000;

  // DEVICE
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b1;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic manual = 1'b0;
  logic [4:0] code_in = 5'b10101;
  logic [4:0] code;
  logic cal;
  logic drive;
  logic swap;
  logic en;
  logic done;

  nbq_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (start),
    .pd     (pd),
    .cmp    (cmp),
    .manual (manual),
    .code_in(code_in),
    .code   (code),
    .cal    (cal),
    .drive  (drive),
    .swap   (swap),
    .en     (en),
    .done   (done)
  );

  bit running = 1'b1;
  always begin
    #(CLOCK_NS / 2);
    if (running) clk = ~clk;
  end

  // COMPARATOR
  // A seeded random decision at every clock, changing 10 ns after the edge.
  integer seed = 7;
  always @(posedge clk) cmp <= #10 $random(seed) & 1;

  // SAMPLING
  // Every output bit 1 ns after every clock edge from the first edge of reset on, and after each
  // asynchronous input change.
  int samples = 0;
  int unknown_outputs = 0;
  bit sampling = 1'b0;

  task automatic sample(input string when);
    int unknown;
    unknown = $countbits({code, cal, drive, swap, en, done}, 1'bx, 1'bz);
    samples++;
    if (unknown > 0)
      $display("UNKNOWN %s at %0t ns: code %b cal %b drive %b swap %b en %b done %b", when, $time / 1000, code, cal,
               drive, swap, en, done);
    unknown_outputs += unknown;
  endtask

  always @(posedge clk) begin
    sampling = 1'b1;
    #1 sample("after a rising edge");
  end

  always @(negedge clk) if (sampling) #1 sample("after a falling edge");

  task automatic set_pd(input logic level);
    pd = level;
    #1 sample("after pd");
  endtask

  task automatic set_manual(input logic level);
    manual = level;
    #1 sample("after manual");
  endtask

  task automatic pulse_start();
    @(negedge clk);
    #5 start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic complete_search();
    int clocks;
    bit launched;
    pulse_start();
    clocks = 0;
    launched = 1'b0;
    // The random comparator may fail the search's consistency check, so the search ends when cal falls, done or not.
    while (!(launched && !cal) || clocks < 8) begin
      @(negedge clk);
      clocks++;
      if (cal) launched = 1'b1;
      if (clocks > SEARCH_WAIT) begin
        $display("reset test error: no search completed within %0d clocks", SEARCH_WAIT);
        $fatal(1);
      end
    end
    repeat (4) @(negedge clk);
  endtask

  task automatic stop_clock(input real stopped_ns);
    @(negedge clk);
    #3 running = 1'b0;
    #(stopped_ns / 2) sample("with the clock stopped");
    #(stopped_ns / 2) running = 1'b1;
  endtask

  initial begin
    // RESET WITH THE CLOCK RUNNING
    repeat (12) @(negedge clk);
    #7 rst_n = 1'b1;
    repeat (20) @(negedge clk);
    start = 1'b0;
    repeat (5) @(negedge clk);

    // WHOLE SEARCH
    complete_search();

    // POWER-DOWN TOGGLING
    pulse_start();
    repeat (700) @(negedge clk);
    #11 set_pd(1'b1);
    repeat (3) @(posedge clk);
    #0.2 set_pd(1'b0);
    repeat (2) @(negedge clk);
    #4 set_pd(1'b1);
    #6 set_pd(1'b0);
    pulse_start();
    repeat (1500) @(negedge clk);
    set_pd(1'b1);
    pulse_start();
    repeat (20) @(negedge clk);
    set_pd(1'b0);
    repeat (20) @(negedge clk);

    // MANUAL TOGGLING
    pulse_start();
    repeat (900) @(negedge clk);
    #9 set_manual(1'b1);
    repeat (10) @(negedge clk);
    code_in = 5'b01010;
    pulse_start();
    repeat (10) @(negedge clk);
    #2 set_manual(1'b0);
    repeat (3) @(negedge clk);
    #13 set_manual(1'b1);
    #8 set_manual(1'b0);
    repeat (20) @(negedge clk);

    // CLOCK STOPPED
    pulse_start();
    repeat (1000) @(negedge clk);
    stop_clock(4000.0);
    repeat (300) @(negedge clk);
    @(negedge clk);
    #3 running = 1'b0;
    #1000 set_pd(1'b1);
    #1000 set_pd(1'b0);
    #2000 running = 1'b1;
    repeat (20) @(negedge clk);

    // RESET IN A SEARCH
    pulse_start();
    repeat (1200) @(negedge clk);
    #5 rst_n = 1'b0;
    #1 sample("after reset");
    repeat (4) @(negedge clk);
    #9 rst_n = 1'b1;
    repeat (10) @(negedge clk);

    // WHOLE SEARCH AFTER EVERYTHING
    complete_search();

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $display("nbq_cal_reset finished");
    $finish;
  end

  // WATCHDOG
  initial begin
    #(40000.0 * CLOCK_NS);
    $display("reset test error: the test ran past 40000 clocks");
    $fatal(1);
  end

endmodule
