`timescale 1ns / 1ps

module nbq_cal_bench;

  parameter int SETTLE_PERIODS = 8;
  parameter int FIRST_SETTLE_PERIODS = 10;
  parameter int SECOND_SETTLE_PERIODS = 14;

  // CLOCK AND LIMITS
  localparam real CLOCK_NS = 31.25;
  localparam int SEARCH_LIMIT = 3200;
  localparam int WAIT_LIMIT = 4000;
  localparam real TARGET_MHZ = 1.0;
  localparam int SWEEP_STEPS = 300;

  // RESONATOR AND COMPARATOR MODEL
  localparam real PI = 3.14159265358979;
  localparam real DRIVE_MHZ = 32.0 / 37.0;
  localparam real CUTOFF_RATIO = 1.150;
  localparam real DRIVE_V = 5e-3;
  localparam real PEAK_GAIN = 22.0;
  localparam real PEAK_Q = 8.6;
  // The fundamental of the 19-clock high half peaks 9.5 clocks after the drive's rising edge.
  localparam real CENTRE_CLOCKS = 9.5;
  // The code reaches the resonator only after the 2.5 us that the row code_step_settle_down allows.
  localparam int DAC_DELAY = 80;
  localparam real COMPARATOR_NS = 10.0;

  // EN PER SEARCH
  // Five votes from clock 8 of their first period, each timed code over two periods, and one clock before
  // the second timed code. Code 31 from its last bit is timed alone.
  localparam int ENABLED_CLOCKS = 5 * (4 * 37 - 8) + 2 * 37 + 1 + 2 * 37;
  localparam int ENABLED_CLOCKS_TOP = 5 * (4 * 37 - 8) + 2 * 37;

  // CASES NOT EXPECTED TO PASS
  string expected_misses [$];

  // DEVICE
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic manual = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic [4:0] code;
  logic cal;
  logic drive;
  logic swap;
  logic en;
  logic done;

  nbq_cal #(
    .SETTLE_PERIODS       (SETTLE_PERIODS),
    .FIRST_SETTLE_PERIODS (FIRST_SETTLE_PERIODS),
    .SECOND_SETTLE_PERIODS(SECOND_SETTLE_PERIODS)
  ) dut (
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

  // CODE MAP
  string corners [0:4] = '{"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"};
  real map_table [0:4][0:31];
  real f3db [0:31];

  task automatic field(input string line, input int index, output string text);
    int commas;
    int first;
    commas = 0;
    first = 0;
    text = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == "," || line[i] == "\n" || line[i] == 8'd13) begin
        if (commas == index) begin
          if (i > first) text = line.substr(first, i - 1);
          return;
        end
        commas++;
        first = i + 1;
      end
    end
  endtask

  task automatic read_map(input string path);
    int handle;
    int status;
    int corner_column;
    int code_column;
    int f3db_column;
    int code_value;
    int found;
    bit seen [0:4][0:31];
    string line;
    string text;
    corner_column = -1;
    code_column = -1;
    f3db_column = -1;
    found = 0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("map error: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(handle)) begin
      line = "";
      status = $fgets(line, handle);
      if (status == 0 || line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (f3db_column < 0) begin
        for (int index = 0; index < 16; index++) begin
          field(line, index, text);
          if (text == "corner") corner_column = index;
          if (text == "code") code_column = index;
          if (text == "transistors_f3db_mhz") f3db_column = index;
        end
        if (corner_column < 0 || code_column < 0 || f3db_column < 0) begin
          $display("map error: header without corner, code and transistors_f3db_mhz: %s", line);
          $fatal(1);
        end
        continue;
      end
      field(line, code_column, text);
      code_value = text.atoi();
      field(line, corner_column, text);
      for (int corner = 0; corner < 5; corner++) begin
        if (text == corners[corner] && code_value >= 0 && code_value < 32) begin
          field(line, f3db_column, text);
          map_table[corner][code_value] = text.atoreal();
          if (map_table[corner][code_value] <= 0.0) begin
            $display("map error: cutoff of %s code %0d is not a number: %s", corners[corner], code_value, line);
            $fatal(1);
          end
          if (!seen[corner][code_value]) found++;
          seen[corner][code_value] = 1'b1;
        end
      end
    end
    $fclose(handle);
    if (found != 160) begin
      $display("map error: %0d of 160 cutoffs read from %s", found, path);
      $fatal(1);
    end
  endtask

  task automatic use_map(input int corner, input real scale);
    for (int value = 0; value < 32; value++) f3db[value] = map_table[corner][value] * scale;
  endtask

  function automatic int best_code();
    int best;
    best = 0;
    for (int value = 1; value < 32; value++)
      if ($abs(f3db[value] - TARGET_MHZ) < $abs(f3db[best] - TARGET_MHZ)) best = value;
    return best;
  endfunction

  // RESONATOR
  // Node B is the real part of a phasor at the drive frequency, referred to the centre of the high half.
  // After a code change the phasor relaxes to its new steady state with tau = 2 Q_c / omega_c.
  real quality = 8.6;
  real offset = 0.0;
  real chatter_degrees = 0.0;
  integer seed = 1;
  // A late swap reaches the comparator before its strobe on the edge where swap toggles.
  bit late_swap = 1'b0;
  real node_real = 0.0;
  real node_imaginary = 0.0;
  int since_rise = 0;
  logic drive_before = 1'b0;
  logic [4:0] dac_line [0:DAC_DELAY-1];
  int dac_index = 0;

  task automatic steady_state(input int value, output real real_part, output real imaginary_part,
                              output real tau_ns);
    real resonance_mhz;
    real ratio;
    real denominator_real;
    real denominator_imaginary;
    real magnitude;
    real scale;
    resonance_mhz = f3db[value] / CUTOFF_RATIO;
    ratio = DRIVE_MHZ / resonance_mhz;
    denominator_real = 1.0 - ratio * ratio;
    denominator_imaginary = ratio / quality;
    magnitude = denominator_real * denominator_real + denominator_imaginary * denominator_imaginary;
    // Inverted, so that node B is positive at the vote strobe when the resonance lies below the drive.
    scale = -DRIVE_V * PEAK_GAIN / PEAK_Q;
    real_part = scale * denominator_real / magnitude;
    imaginary_part = -scale * denominator_imaginary / magnitude;
    tau_ns = 1e3 * 2.0 * quality / (2.0 * PI * resonance_mhz);
  endtask

  task automatic reset_model();
    node_real = 0.0;
    node_imaginary = 0.0;
    for (int index = 0; index < DAC_DELAY; index++) dac_line[index] = code;
  endtask

  // Free ringing at omega_c while the drive stands still, seen against the drive when it resumes.
  task automatic model_stop(input real stopped_ns);
    real steady_real;
    real steady_imaginary;
    real tau_ns;
    real angle;
    real decay;
    real rotated;
    steady_state(dac_line[dac_index], steady_real, steady_imaginary, tau_ns);
    angle = 2.0 * PI * f3db[dac_line[dac_index]] / CUTOFF_RATIO * 1e-3 * stopped_ns;
    decay = $exp(-stopped_ns / tau_ns);
    rotated = decay * (node_real * $cos(angle) - node_imaginary * $sin(angle));
    node_imaginary = decay * (node_real * $sin(angle) + node_imaginary * $cos(angle));
    node_real = rotated;
  endtask

  always @(posedge clk) begin : model
    real steady_real;
    real steady_imaginary;
    real tau_ns;
    real decay;
    real angle;
    real node;
    real input_v;
    real band;
    logic [4:0] delayed;
    logic decision;
    logic enabled;
    logic swapped;
    // DAC DELAY LINE
    delayed = dac_line[dac_index];
    dac_line[dac_index] = code;
    dac_index = (dac_index + 1) % DAC_DELAY;
    // RELAXATION
    steady_state(delayed, steady_real, steady_imaginary, tau_ns);
    if (pd) begin
      node_real = 0.0;
      node_imaginary = 0.0;
    end else begin
      if (!cal) begin
        steady_real = 0.0;
        steady_imaginary = 0.0;
      end
      decay = $exp(-CLOCK_NS / tau_ns);
      node_real = steady_real + (node_real - steady_real) * decay;
      node_imaginary = steady_imaginary + (node_imaginary - steady_imaginary) * decay;
    end
    // DRIVE PHASE
    if (drive && !drive_before) since_rise = 1;
    else since_rise++;
    drive_before = drive;
    // COMPARATOR
    angle = 2.0 * PI / 37.0 * (since_rise - CENTRE_CLOCKS);
    node = node_real * $cos(angle) - node_imaginary * $sin(angle);
    enabled = en;
    swapped = swap;
    if (late_swap) begin
      #1;
      swapped = swap;
    end
    input_v = (swapped ? -node : node) + offset;
    band = $sqrt(node_real * node_real + node_imaginary * node_imaginary) * $sin(chatter_degrees * PI / 180.0);
    if (!enabled) decision = $random(seed) & 1;
    else if ($abs(input_v) < band) decision = $random(seed) & 1;
    else decision = input_v > 0.0;
    cmp <= #(late_swap ? COMPARATOR_NS - 1.0 : COMPARATOR_NS) decision;
  end

  // CASE BOOKKEEPING
  string case_name = "";
  bit case_failed = 1'b0;
  int failures = 0;
  int misses = 0;
  int cases = 0;
  real error_pct = -1.0;
  real error_low_pct = -1.0;
  int code_distance = 0;
  int search_clocks = 0;
  int search_clocks_normal = 0;
  int low_cases = 0;
  int high_cases = 0;

  // One line for each failed case, with its first reason. A failure between cases counts on its own.
  task automatic fail(input string reason);
    if (case_name == "") begin
      $display("FAILED between cases: %s", reason);
      failures++;
    end else if (!case_failed) begin
      $display("FAILED %s: %s", case_name, reason);
    end
    case_failed = 1'b1;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failed = 1'b0;
  endtask

  task automatic end_case();
    bit listed;
    listed = 1'b0;
    foreach (expected_misses[index]) if (expected_misses[index] == case_name) listed = 1'b1;
    cases++;
    if (case_failed && listed) misses++;
    else if (case_failed) failures++;
    case_name = "";
  endtask

  // PROTOCOL MONITOR
  // Drive period, drive half and swap, read at each falling edge, half a clock after the outputs change.
  int period_clocks = 0;
  int high_clocks = 0;
  bit drive_seen = 1'b0;
  bit first_rise = 1'b1;
  logic swap_seen = 1'b0;

  always @(negedge clk) begin
    if (!cal) begin
      if (drive || en || swap) fail($sformatf("drive %b en %b swap %b with cal low", drive, en, swap));
      first_rise = 1'b1;
      period_clocks = 0;
      high_clocks = 0;
    end else begin
      period_clocks++;
      if (drive) high_clocks++;
      if (drive && !drive_seen) begin
        if (!first_rise && period_clocks != 37) fail($sformatf("drive period of %0d clocks", period_clocks));
        if (!first_rise && swap == swap_seen) fail("swap held over a drive period boundary");
        first_rise = 1'b0;
        period_clocks = 0;
        high_clocks = 1;
      end else if (swap != swap_seen && !first_rise) begin
        fail("swap toggled inside a drive period");
      end
      if (!drive && drive_seen && high_clocks != 19) fail($sformatf("drive high for %0d clocks", high_clocks));
    end
    drive_seen = drive;
    swap_seen = swap;
  end

  // SEARCH
  // With prime_at_launch the model starts from rest at the trial code and a set seed, as the search begins.
  bit prime_at_launch = 1'b0;
  int prime_seed = 1;

  task automatic prime_model();
    node_real = 0.0;
    node_imaginary = 0.0;
    for (int index = 0; index < DAC_DELAY; index++) dac_line[index] = code;
    seed = prime_seed;
  endtask

  // start rises between clock edges and stays high for four clocks. The count runs up to done.
  task automatic search(output int clocks, output bit finished);
    @(negedge clk);
    #3 start = 1'b1;
    follow_search(4, clocks, finished);
  endtask

  // A search whose start is already high, counted from the last falling edge. start falls after drop clocks.
  task automatic follow_search(input int drop, output int clocks, output bit finished);
    bit launched;
    int enabled;
    launched = 1'b0;
    enabled = 0;
    finished = 1'b0;
    clocks = 0;
    while (!finished && clocks < WAIT_LIMIT) begin
      @(negedge clk);
      clocks++;
      if (clocks == drop) start = 1'b0;
      if (cal && !launched && prime_at_launch) prime_model();
      if (cal) launched = 1'b1;
      if (en) enabled++;
      if (launched && done) finished = 1'b1;
    end
    start = 1'b0;
    if (!finished) fail($sformatf("no done within %0d clocks", WAIT_LIMIT));
    else if (clocks > SEARCH_LIMIT) fail($sformatf("search took %0d clocks", clocks));
    if (finished && (cal || en || drive)) fail("cal, en or drive high after done");
    if (finished && enabled != ENABLED_CLOCKS && !(code == 5'd31 && enabled == ENABLED_CLOCKS_TOP))
      fail($sformatf("en high for %0d clocks of the search", enabled));
    if (finished && clocks > search_clocks) search_clocks = clocks;
    // A search with no done counts at the wait limit, so the longest search is never read short.
    if (!finished && WAIT_LIMIT > search_clocks) search_clocks = WAIT_LIMIT;
    if (finished && search_clocks_normal == 0) search_clocks_normal = clocks;
  endtask

  // The searched code against the map's best: the best or a neighbour within 3% (4% below code 8).
  task automatic judge(input int expected);
    int best;
    int searched;
    int distance;
    real error;
    real tolerance;
    searched = code;
    best = best_code();
    distance = searched > best ? searched - best : best - searched;
    error = 100.0 * $abs(f3db[searched] - TARGET_MHZ) / TARGET_MHZ;
    tolerance = searched >= 8 ? 3.0 : 4.0;
    if (distance > code_distance) code_distance = distance;
    if ($test$plusargs("verbose"))
      $display("%s: code %0d at %.4f MHz, best %0d", case_name, searched, f3db[searched], best);
    if (expected >= 0) begin
      if (searched != expected) fail($sformatf("code %0d, expected %0d", searched, expected));
    end else if (!(distance == 0 || (distance == 1 && error <= tolerance))) begin
      fail($sformatf("code %0d at %.4f MHz, best %0d at %.4f MHz", searched, f3db[searched], best, f3db[best]));
    end
    // Cases are sorted by where the target lies, so a search that ends on the wrong side still counts.
    if (f3db[0] <= TARGET_MHZ && f3db[31] >= TARGET_MHZ) begin
      if (best >= 8) begin
        high_cases++;
        if (error > error_pct) error_pct = error;
      end else begin
        low_cases++;
        if (error > error_low_pct) error_low_pct = error;
      end
    end
  endtask

  task automatic set_model(input int corner, input real scale, input real q, input real offset_mv,
                           input real chatter, input int case_seed);
    use_map(corner, scale);
    quality = q;
    offset = offset_mv * 1e-3;
    chatter_degrees = chatter;
    seed = case_seed;
  endtask

  task automatic map_case(input string name, input int corner, input real scale, input real q,
                          input real offset_mv, input real chatter, input int expected);
    int clocks;
    bit finished;
    begin_case(name);
    set_model(corner, scale, q, offset_mv, chatter, cases + 1);
    search(clocks, finished);
    // A search that never ends leaves the old code on the pins, which is judged like any other.
    judge(expected);
    end_case();
  endtask

  // SPECIAL CASES
  task automatic check_dropped(input logic [4:0] expected, input string when);
    if (cal || drive || en || swap) fail($sformatf("cal %b drive %b en %b swap %b %s", cal, drive, en, swap, when));
    if (code !== expected) fail($sformatf("code %0d, not the last result %0d, %s", code, expected, when));
    if (done) fail($sformatf("done high %s", when));
  endtask

  task automatic watch_idle(input int count, input logic [4:0] expected, input string when);
    repeat (count) begin
      @(negedge clk);
      check_dropped(expected, when);
    end
  endtask

  // Raise an abort input between edges once the search has run for the given clocks.
  task automatic launch_and_wait(input int clocks);
    @(negedge clk);
    #3 start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    repeat (clocks - 4) @(negedge clk);
    if (!cal) fail("no search running");
    @(posedge clk);
    #7;
  endtask

  task automatic pd_running_case();
    logic [4:0] last;
    int clocks;
    bit finished;
    begin_case("pd mid-search, clock running");
    set_model(0, 1.0, 8.6, 3.0, 0.0, 101);
    last = code;
    launch_and_wait(1200);
    pd = 1'b1;
    #0.1 check_dropped(last, "at once after pd");
    watch_idle(10, last, "during pd");
    start = 1'b1;
    watch_idle(10, last, "during pd, start high");
    start = 1'b0;
    watch_idle(20, last, "during pd");
    pd = 1'b0;
    watch_idle(300, last, "after pd");
    search(clocks, finished);
    if (finished) judge(-1);
    end_case();
  endtask

  task automatic pd_stopped_case();
    logic [4:0] last;
    int clocks;
    bit finished;
    begin_case("pd mid-search with the clock stopped");
    set_model(3, 1.0, 10.2, -3.0, 0.0, 102);
    last = code;
    launch_and_wait(2000);
    running = 1'b0;
    #(CLOCK_NS);
    pd = 1'b1;
    #0.1 check_dropped(last, "at once after pd, clock stopped");
    #2000 check_dropped(last, "during pd, clock stopped");
    pd = 1'b0;
    #0.1 check_dropped(last, "after pd, clock stopped");
    #3000 check_dropped(last, "after pd, clock still stopped");
    reset_model();
    running = 1'b1;
    watch_idle(300, last, "after the clock restarts");
    search(clocks, finished);
    if (finished) judge(-1);
    end_case();
  endtask

  task automatic manual_case();
    logic [4:0] last;
    int clocks;
    bit finished;
    begin_case("manual mode");
    set_model(2, 1.0, 8.6, -3.0, 0.0, 103);
    last = code;
    code_in = 5'd5;
    launch_and_wait(900);
    manual = 1'b1;
    #0.1;
    if (cal || drive || en || swap) fail("search outputs high at once after manual");
    if (code !== 5'd5) fail($sformatf("code %0d, not code_in 5", code));
    repeat (5) @(negedge clk);
    code_in = 5'd22;
    #0.1 if (code !== 5'd22) fail($sformatf("code %0d, not code_in 22", code));
    @(negedge clk);
    #3 start = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b0;
    repeat (400) begin
      @(negedge clk);
      if (cal || drive || en || swap || done) fail("a search ran in manual mode");
      if (code !== 5'd22) fail($sformatf("code %0d, not code_in 22", code));
    end
    manual = 1'b0;
    #0.1 if (code !== last) fail($sformatf("code %0d after manual, not the last result %0d", code, last));
    watch_idle(300, last, "after manual");
    search(clocks, finished);
    if (finished) judge(-1);
    end_case();
  endtask

  task automatic busy_case();
    int clocks;
    bit finished;
    begin_case("start while busy");
    set_model(4, 1.0, 6.9, 3.0, 0.0, 104);
    fork
      search(clocks, finished);
      begin
        repeat (1500) @(negedge clk);
        #3 start = 1'b1;
        repeat (6) @(negedge clk);
        start = 1'b0;
      end
    join
    if (finished) begin
      judge(-1);
      if (clocks != search_clocks_normal)
        fail($sformatf("search took %0d clocks, not %0d", clocks, search_clocks_normal));
    end
    end_case();
  endtask

  task automatic clock_stop_case();
    int clocks;
    bit finished;
    begin_case("clock stopped in a settling wait");
    set_model(1, 1.0, 10.2, 3.0, 0.0, 105);
    fork
      search(clocks, finished);
      begin
        wait (cal && en);
        wait (!en);
        repeat (37) @(negedge clk);
        running = 1'b0;
        #5000;
        model_stop(5000.0 + CLOCK_NS);
        running = 1'b1;
      end
    join
    if (finished) judge(-1);
    end_case();
  endtask

  // START AS AN ABORT INPUT FALLS
  // After each search no second one may follow from the same start.
  task automatic watch_no_search(input int count, input string when);
    repeat (count) begin
      @(negedge clk);
      if (cal || en || drive) fail($sformatf("a second search began %s", when));
    end
  endtask

  // start rises in the same instant as pd or manual falls, lead nanoseconds after a falling edge.
  task automatic start_at_fall_case(input bit use_manual, input real lead);
    int clocks;
    bit finished;
    begin_case($sformatf("start as %s falls, %.1f ns after a falling edge", use_manual ? "manual" : "pd", lead));
    set_model(0, 1.0, 8.6, 3.0, 0.0, 106);
    @(negedge clk);
    #3;
    if (use_manual) manual = 1'b1;
    else pd = 1'b1;
    repeat (20) @(negedge clk);
    #(lead);
    if (use_manual) manual = 1'b0;
    else pd = 1'b0;
    start = 1'b1;
    follow_search(4, clocks, finished);
    if (finished) judge(-1);
    watch_no_search(300, "after the start");
    end_case();
  endtask

  // start rises during pd and falls four clocks after pd.
  task automatic start_over_fall_case();
    int clocks;
    bit finished;
    begin_case("start raised during pd and held over its fall");
    set_model(4, 1.0, 10.2, -3.0, 0.0, 107);
    @(negedge clk);
    #3 pd = 1'b1;
    repeat (10) @(negedge clk);
    #5 start = 1'b1;
    repeat (10) @(negedge clk);
    #7 pd = 1'b0;
    follow_search(4, clocks, finished);
    if (finished) judge(-1);
    watch_no_search(300, "after the start");
    end_case();
  endtask

  // A reset with pd or manual high, then start in the same instant as they fall, some clocks later.
  task automatic start_after_reset_case(input bit use_manual, input int after);
    int clocks;
    bit finished;
    begin_case($sformatf("start as %s falls %0d clocks after reset", use_manual ? "manual" : "pd", after));
    set_model(1, 1.0, 6.9, 3.0, 0.0, 108);
    @(negedge clk);
    #3;
    if (use_manual) manual = 1'b1;
    else pd = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #5 rst_n = 1'b1;
    if (code !== (use_manual ? code_in : 5'd16)) fail($sformatf("code %0d after reset", code));
    repeat (after) @(negedge clk);
    #3;
    if (use_manual) manual = 1'b0;
    else pd = 1'b0;
    start = 1'b1;
    follow_search(4, clocks, finished);
    if (finished) judge(-1);
    watch_no_search(300, "after the start");
    end_case();
  endtask

  // CLOCK STOPPED IN A VOTE
  // The clock stops with pd low in a vote period of a bit. The search must end with done low and the
  // last code kept, or with done high and a right code.
  task automatic vote_stop_case(input int position, input int period, input real stopped_ns);
    logic [4:0] last;
    int rises;
    int target;
    int clocks;
    bit launched;
    bit ended;
    bit stopped;
    bit drive_before_edge;
    begin_case($sformatf("clock stopped %.0f ns in vote period %0d of bit %0d", stopped_ns, period, position));
    // A search on the tt map first, so that the last code differs from the one that ss_hot needs.
    set_model(0, 1.0, 8.6, 3.0, 0.0, 109);
    search(clocks, ended);
    set_model(2, 1.0, 8.6, 3.0, 0.0, 110 + 4 * position + period);
    last = code;
    if (best_code() == last) fail("the last code is already the one that ss_hot needs");
    // Drive rises of the settling waits and votes up to this vote period, ten periods for bit 4, eight for the rest.
    target = 11 + (4 - position) * 12 + period;
    rises = 0;
    launched = 1'b0;
    ended = 1'b0;
    stopped = 1'b0;
    drive_before_edge = 1'b0;
    clocks = 0;
    @(negedge clk);
    #3 start = 1'b1;
    while (!ended && clocks < WAIT_LIMIT) begin
      @(negedge clk);
      clocks++;
      if (clocks == 4) start = 1'b0;
      if (cal) launched = 1'b1;
      if (launched && !cal) ended = 1'b1;
      if (cal && drive && !drive_before_edge) rises++;
      drive_before_edge = drive;
      if (!stopped && rises == target) begin
        stopped = 1'b1;
        running = 1'b0;
        #(stopped_ns);
        model_stop(stopped_ns + CLOCK_NS);
        running = 1'b1;
      end
    end
    repeat (4) @(negedge clk);
    if (!stopped) fail("the clock was not stopped");
    else if (!ended) fail($sformatf("the search ran past %0d clocks", WAIT_LIMIT));
    else if (cal || en || drive) fail("cal, en or drive high after the search");
    else if (done) judge(-1);
    else if (code !== last) fail($sformatf("done low with code %0d, not the last result %0d", code, last));
    if ($test$plusargs("verbose")) $display("%s: done %b code %0d, last %0d", case_name, done, code, last);
    end_case();
  endtask

  // LATE SWAP
  // The same search with the comparator seeing the swap before and after the edge where it toggles.
  task automatic late_swap_case(input int corner, input real scale, input real q, input real offset_mv);
    logic [4:0] codes [0:1];
    bit finishes [0:1];
    int clocks;
    bit finished;
    begin_case($sformatf("late swap, %s scaled %.3f q %.1f offset %.0f mV", corners[corner], scale, q, offset_mv));
    for (int late = 0; late < 2; late++) begin
      set_model(corner, scale, q, offset_mv, 0.0, 120);
      late_swap = late;
      prime_at_launch = 1'b1;
      prime_seed = 120;
      search(clocks, finished);
      codes[late] = code;
      finishes[late] = finished;
    end
    late_swap = 1'b0;
    prime_at_launch = 1'b0;
    if (finishes[0] && finishes[1] && codes[0] !== codes[1])
      fail($sformatf("code %0d with the swap late, %0d with it early", codes[1], codes[0]));
    if (finishes[1]) judge(-1);
    end_case();
  endtask

  // PD AT THE END
  // pd rises the given clocks before the falling edge where done would first be seen. The map is moved so
  // that a completed search would change the code.
  task automatic pd_end_case(input int lead_clocks);
    logic [4:0] last;
    int clocks;
    bit launched;
    real scale;
    begin_case($sformatf("pd raised %0d clocks before a search would end", lead_clocks));
    if (search_clocks_normal == 0) fail("no search length to aim at");
    last = code;
    scale = last >= 16 ? 1.3 : 0.8;
    set_model(0, scale, 8.6, 3.0, 0.0, 130 + lead_clocks);
    if (best_code() == last) fail("the moved map keeps the last code");
    clocks = 0;
    launched = 1'b0;
    @(negedge clk);
    #3 start = 1'b1;
    while (clocks < search_clocks_normal - lead_clocks) begin
      @(negedge clk);
      clocks++;
      if (clocks == 4) start = 1'b0;
      if (cal) launched = 1'b1;
      if (launched && done) fail($sformatf("done high %0d clocks into the search", clocks));
    end
    if (!launched) fail("no search began");
    #3 pd = 1'b1;
    #0.1 check_dropped(last, "at once after pd");
    watch_idle(lead_clocks + 20, last, "during pd");
    pd = 1'b0;
    watch_idle(300, last, "after pd");
    end_case();
  endtask

  // TARGET SWEEP
  // Searches that keep the farther of the two codes that straddle the target, by the map. One clock of
  // timing cannot rank codes whose crossings lie under a clock apart, so these are counted, not failed.
  int wrong_picks = 0;
  int wrong_picks_wide = 0;

  task automatic sweep_case(input real q, input int steps);
    int clocks;
    bit finished;
    int lower;
    int nearer;
    real scale;
    real step_pct;
    begin_case($sformatf("target sweep q %.1f", q));
    for (int index = 0; index < steps; index++) begin
      scale = 0.715 * $pow(1.0 / 0.715, 2.2 * index / steps);
      set_model(0, scale, q, index % 2 ? -3.0 : 3.0, 0.0, 1000 + index);
      search(clocks, finished);
      if (!finished || f3db[0] > TARGET_MHZ || f3db[31] <= TARGET_MHZ) continue;
      lower = 0;
      while (f3db[lower + 1] <= TARGET_MHZ) lower++;
      nearer = (f3db[lower + 1] - TARGET_MHZ < TARGET_MHZ - f3db[lower]) ? lower + 1 : lower;
      step_pct = 100.0 * (f3db[lower + 1] - f3db[lower]) / f3db[lower];
      if (code != nearer) begin
        wrong_picks++;
        if (step_pct > 3.0) wrong_picks_wide++;
        if ($test$plusargs("verbose"))
          $display("wrong pick q %.1f scaled %.4f: code %0d at %+.2f%%, nearer %0d at %+.2f%%, step %.2f%%", q,
                   scale, code, 100.0 * (f3db[code] - TARGET_MHZ), nearer, 100.0 * (f3db[nearer] - TARGET_MHZ),
                   step_pct);
      end
    end
    end_case();
  endtask

  // CASES
  real qualities [0:2] = '{6.9, 8.6, 10.2};

  initial begin
    string path;
    real slow;
    real fast;
    real scale;
    if (!$value$plusargs("map=%s", path)) begin
      $display("map error: no +map=PATH");
      $fatal(1);
    end
    read_map(path);
    use_map(0, 1.0);
    reset_model();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // MAPS OF EVERY CORNER
    for (int corner = 0; corner < 5; corner++)
      for (int q = 0; q < 3; q++)
        for (int sign = 0; sign < 2; sign++)
          map_case($sformatf("%s q %.1f offset %0d mV", corners[corner], qualities[q], sign ? -3 : 3),
                   corner, 1.0, qualities[q], sign ? -3.0 : 3.0, 0.0, -1);

    // TARGET ACROSS THE CODE RANGE
    // The tt map scaled in 24 steps of 3.2%, so that the target falls at every place between two codes.
    for (int index = 0; index < 24; index++) begin
      scale = 0.72 * $pow(1.032, index);
      map_case($sformatf("tt scaled %.3f q %.1f", scale, qualities[index % 3]), 0, scale, qualities[index % 3],
               index % 2 ? -3.0 : 3.0, 0.0, -1);
    end

    // TARGET BEYOND THE ENDS
    for (int corner = 0; corner < 5; corner += 2) begin
      slow = 0.95 / map_table[corner][31];
      fast = 1.05 / map_table[corner][0];
      map_case($sformatf("%s every code slow", corners[corner]), corner, slow, 10.2, 3.0, 0.0, 31);
      map_case($sformatf("%s every code fast", corners[corner]), corner, fast, 6.9, -3.0, 0.0, 0);
    end

    // CHATTERING COMPARATOR
    for (int corner = 0; corner < 5; corner++)
      map_case($sformatf("%s chattering comparator", corners[corner]), corner, 1.0, 8.6,
               corner % 2 ? -2.0 : 2.0, 4.0, -1);

    // ABORTS, CLOCK AND MODES
    pd_running_case();
    pd_stopped_case();
    clock_stop_case();
    busy_case();
    manual_case();

    // START AS PD OR MANUAL FALLS
    start_at_fall_case(1'b0, 3.0);
    start_at_fall_case(1'b0, 15.0);
    start_at_fall_case(1'b1, 3.0);
    start_at_fall_case(1'b1, 15.0);
    start_over_fall_case();
    start_after_reset_case(1'b0, 2);
    start_after_reset_case(1'b0, 50);
    start_after_reset_case(1'b1, 2);

    // CLOCK STOPPED IN A VOTE
    for (int period = 0; period < 4; period++) vote_stop_case(4, period, 2000.0);
    vote_stop_case(2, 0, 2000.0);
    vote_stop_case(2, 2, 2000.0);
    vote_stop_case(0, 1, 2000.0);

    // LATE SWAP
    for (int corner = 0; corner < 5; corner++)
      for (int q = 0; q < 3; q++)
        late_swap_case(corner, 1.0, qualities[q], (corner + q) % 2 ? -3.0 : 3.0);
    for (int index = 0; index < 9; index++)
      late_swap_case(0, 0.75 * $pow(1.065, index), qualities[index % 3], index % 2 ? -3.0 : 3.0);

    // PD AT THE END
    for (int lead_clocks = 2; lead_clocks <= 6; lead_clocks++) pd_end_case(lead_clocks);

    // TARGET SWEEP
    for (int q = 0; q < 3; q++) sweep_case(qualities[q], SWEEP_STEPS);

    if (low_cases == 0) $display("FAILED no case had its best code below 8");
    if (high_cases == 0) $display("FAILED no case had its best code at 8 or above");
    $display("failures = %0d", failures);
    $display("misses = %0d", misses);
    $display("cases = %0d", cases);
    if (high_cases > 0) $display("error_pct = %.3f", error_pct);
    if (low_cases > 0) $display("error_low_pct = %.3f", error_low_pct);
    $display("code_distance = %0d", code_distance);
    $display("wrong_picks = %0d", wrong_picks);
    $display("wrong_picks_wide = %0d", wrong_picks_wide);
    $display("search_us = %.3f", search_clocks * CLOCK_NS * 1e-3);
    $display("search_clocks = %0d", search_clocks);
    $display("nbq_cal_bench finished");
    $finish;
  end

  // WATCHDOG
  initial begin
    #(1500.0 * 4000.0 * CLOCK_NS);
    $display("watchdog: the bench ran past 1500 searches");
    $fatal(1);
  end

endmodule
