// Control logic testbench

`timescale 1ns / 1ps

module ia_ctrl_bench;

  // 4 kHz chopping clock
  localparam longint Period = 250_000;
  localparam longint HalfPeriod = Period / 2;
  localparam longint QuarterPeriod = Period / 4;
  localparam longint EighthPeriod = Period / 8;

  // Long enough for SETTLE, PARK, ACQUIRE and two whole step periods
  localparam int Dwell = 170;
  localparam int AcquirePeriods = 24;
  localparam int ReportLimit = 20;
  localparam longint Watchdog = 100_000 * Period;

  logic clock;
  logic clock_running;
  logic enable;
  logic [1:0] tm;
  logic clock_gated;

  logic hold;
  logic short;
  logic settle;
  logic park;
  logic step;
  logic stepb;
  logic acquire;

  int failures;
  int checks;
  int acquire_edges;
  int acquire_ends;
  time last_event;
  bit late;
  bit settle_before;
  bit step_before;

  ia_ctrl_reference reference ();

  // Gate the clock as the clock cell does
  // CLKB rests high while EN is low, so EN falling in the low half of CLK is
  // a rising edge at the logic together with the reset.
  assign clock_gated = clock | !enable;

  ia_ctrl dut (
      .clk(clock_gated),
      .en(enable),
      .tm(tm),
      .hold(hold),
      .short(short),
      .settle(settle),
      .park(park),
      .step(step),
      .stepb(stepb),
      .acquire(acquire)
  );

  // Run the clock on a fixed grid of half periods
  initial clock = 1'b0;
  always #HalfPeriod if (clock_running) clock = !clock;

  // Compare one output with the reference
  function automatic void compare_output(string name, logic actual, bit expected, string where);
    if (actual !== expected) begin
      failures++;
      if (failures <= ReportLimit)
        $display("mismatch at %0.3f us, %s: %s is %b, reference %b", $realtime / 1000.0, where, name, actual,
                 expected);
    end
  endfunction

  // Count a failure and report the first few
  function automatic void fail(string message);
    failures++;
    if (failures <= ReportLimit) $display("%s at %0.3f us", message, $realtime / 1000.0);
  endfunction

  // Compare every output with the reference
  task automatic compare(string where);
    checks++;
    compare_output("hold", hold, reference.hold, where);
    compare_output("short", short, reference.short, where);
    compare_output("settle", settle, reference.settle, where);
    compare_output("park", park, reference.park, where);
    compare_output("step", step, reference.step, where);
    compare_output("stepb", stepb, reference.stepb, where);
    compare_output("acquire", acquire, reference.acquire, where);
  endtask

  // Advance the reference and compare on every clock edge
  always @(posedge clock_gated) begin
    last_event = $time;
    if (enable === 1'b1) reference.clock_edge(tm);
    #1 compare("rising edge");
  end

  always @(negedge clock_gated) #1 compare("falling edge");

  // Allow output changes only on a rising edge or when EN falls
  always @(negedge enable) last_event = $time;

  always @(hold or short or settle or park or step or stepb or acquire)
    if ($time > 0 && $time != last_event) fail("output changed between clock edges");

  // Check the length of every ACQUIRE that runs to its end
  // An ACQUIRE that a TM change or EN cuts short ends with SETTLE high.
  always @(posedge clock_gated) begin
    #2;
    if (acquire === 1'b1) acquire_edges++;
    else begin
      if (acquire_edges > 0 && settle === 1'b0) begin
        acquire_ends++;
        if (acquire_edges != AcquirePeriods) fail($sformatf("ACQUIRE ended after %0d periods", acquire_edges));
      end
      acquire_edges = 0;
    end
  end

  // Check that the step drive rests during the sequence and outside the step modes
  always @(posedge clock_gated) begin
    #2;
    if (step !== stepb && (settle !== 1'b0 || park !== 1'b0 || acquire !== 1'b0 || short !== 1'b1))
      fail("STEP and STEPB differ while the step must rest");
  end

  // Check that a running step stops one edge before SETTLE starts
  // EN falling clears the record, because the reset ends the step and starts
  // SETTLE together.
  always @(posedge clock_gated) begin
    #2;
    if (settle === 1'b1 && !settle_before && step_before) fail("SETTLE started on the edge that stopped the step");
    settle_before = (settle === 1'b1);
    step_before = (step === 1'b1 || stepb === 1'b1);
  end

  always @(negedge enable) begin
    settle_before = 1'b1;
    step_before = 1'b0;
  end

  // Wait for rising clock edges
  task automatic wait_edges(int count);
    repeat (count) @(posedge clock);
  endtask

  // Move TM a quarter period after the next rising edge, in the high or low half
  task automatic set_mode(logic [1:0] mode);
    @(posedge clock);
    #(late ? 3 * QuarterPeriod : QuarterPeriod);
    tm = mode;
    late = !late;
  endtask

  // Move EN a quarter period after the next rising edge
  task automatic set_enable(logic level, bit low_half);
    @(posedge clock);
    #(low_half ? 3 * QuarterPeriod : QuarterPeriod);
    drive_enable(level);
  endtask

  // Change the mode twice, the second change 1 to 37 periods after the first
  task automatic change_twice(logic [1:0] first, logic [1:0] second, logic [1:0] third);
    for (int gap = 0; gap <= 36; gap++) begin
      $display("bench: changes %b, %b, %b, last gap %0d periods", first, second, third, gap + 1);
      set_mode(first);
      wait_edges(Dwell);
      set_mode(second);
      wait_edges(gap);
      set_mode(third);
      wait_edges(Dwell);
    end
  endtask

  task automatic drive_enable(logic level);
    enable = level;
    if (!level) reference.disable_logic();
    #1 compare(level ? "EN rising" : "EN falling");
  endtask

  // Stop the clock just after an edge of the given level
  task automatic stop_clock(logic level);
    if (level) @(posedge clock);
    else @(negedge clock);
    clock_running = 1'b0;
    #EighthPeriod;
  endtask

  // Restart off the grid, so the next toggle keeps its place on it
  task automatic start_clock();
    clock_running = 1'b1;
  endtask

  // Compare every quarter period while the clock stands
  task automatic stand(int periods);
    repeat (4 * periods) begin
      compare("clock stopped");
      #QuarterPeriod;
    end
  endtask

  // Stop a bench that hangs
  initial begin
    #Watchdog;
    $display("bench stopped by its watchdog at %0.3f us", $realtime / 1000.0);
    $finish;
  end

  initial begin
    failures = 0;
    checks = 0;
    acquire_edges = 0;
    acquire_ends = 0;
    last_event = 0;
    late = 1'b0;
    settle_before = 1'b1;
    step_before = 1'b0;
    clock_running = 1'b1;
    enable = 1'b0;
    tm = 2'b00;

    // Start from EN low
    $display("bench: power-up with EN low, clock running");
    #1 compare("EN low from the start");
    wait_edges(3);
    set_enable(1'b1, 1'b1);
    wait_edges(Dwell);

    // Every ordered pair of modes
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        $display("bench: mode %b to %b", from[1:0], to[1:0]);
        set_mode(from[1:0]);
        wait_edges(Dwell);
        set_mode(to[1:0]);
        wait_edges(Dwell);
      end

    // A second change at each edge of SETTLE, PARK and ACQUIRE
    change_twice(2'b00, 2'b11, 2'b01);
    change_twice(2'b10, 2'b01, 2'b10);

    // TM pulses that no edge samples, and one that a single edge samples
    $display("bench: TM pulse between two rising edges in test-step mode");
    set_mode(2'b11);
    wait_edges(Dwell);
    @(posedge clock);
    #EighthPeriod tm = 2'b01;
    #HalfPeriod tm = 2'b11;
    wait_edges(Dwell);

    $display("bench: TM pulse taken by one rising edge in test-step mode");
    @(posedge clock);
    #QuarterPeriod tm = 2'b10;
    @(posedge clock);
    #QuarterPeriod tm = 2'b11;
    wait_edges(Dwell);

    // EN dropped mid-run
    $display("bench: EN dropped in test-step mode, TM changed while low");
    set_enable(1'b0, 1'b1);
    wait_edges(5);
    set_mode(2'b01);
    wait_edges(5);
    set_enable(1'b1, 1'b0);
    wait_edges(Dwell);

    $display("bench: EN dropped during SETTLE");
    set_mode(2'b10);
    wait_edges(4);
    set_enable(1'b0, 1'b0);
    wait_edges(3);
    set_enable(1'b1, 1'b1);
    wait_edges(Dwell);

    $display("bench: EN dropped during PARK");
    set_mode(2'b00);
    wait_edges(10);
    set_enable(1'b0, 1'b1);
    wait_edges(3);
    set_enable(1'b1, 1'b0);
    wait_edges(Dwell);

    for (int low_half = 0; low_half <= 1; low_half++) begin
      string half;
      half = low_half ? "low" : "high";
      $display("bench: EN dropped during ACQUIRE in test-step mode, %s half of CLK", half);
      set_mode(2'b10);
      wait_edges(Dwell);
      set_mode(2'b11);
      wait_edges(20);
      set_enable(1'b0, low_half[0]);
      wait_edges(3);
      set_enable(1'b1, !low_half[0]);
      wait_edges(Dwell);
    end

    $display("bench: EN low for less than a clock period during ACQUIRE");
    set_mode(2'b01);
    wait_edges(20);
    @(posedge clock);
    #EighthPeriod drive_enable(1'b0);
    #QuarterPeriod drive_enable(1'b1);
    wait_edges(Dwell);

    $display("bench: EN low for less than a clock period in test-step mode");
    set_mode(2'b11);
    wait_edges(Dwell);
    @(posedge clock);
    #EighthPeriod drive_enable(1'b0);
    #QuarterPeriod drive_enable(1'b1);
    wait_edges(Dwell);

    for (int delay = 0; delay <= 35; delay++) begin
      $display("bench: EN rising in mode %b, TM changed after edge %0d", delay[1:0], delay + 1);
      set_enable(1'b0, delay[0]);
      tm = delay[1:0];
      wait_edges(3);
      set_enable(1'b1, !delay[0]);
      wait_edges(delay);
      set_mode(~delay[1:0]);
      wait_edges(Dwell);
    end

    // Clock stopped and restarted
    $display("bench: clock stopped high during SETTLE");
    set_mode(2'b01);
    wait_edges(3);
    stop_clock(1'b1);
    stand(10);
    start_clock();
    wait_edges(Dwell);

    $display("bench: clock stopped high during ACQUIRE");
    set_mode(2'b11);
    wait_edges(20);
    stop_clock(1'b1);
    stand(10);
    start_clock();
    wait_edges(Dwell);

    $display("bench: clock stopped low during ACQUIRE, TM changed while stopped");
    set_mode(2'b00);
    wait_edges(20);
    stop_clock(1'b0);
    stand(5);
    tm = 2'b10;
    stand(5);
    start_clock();
    wait_edges(Dwell);

    $display("bench: clock stopped low in test-step mode, TM changed while stopped");
    set_mode(2'b11);
    wait_edges(Dwell);
    stop_clock(1'b0);
    stand(5);
    tm = 2'b00;
    stand(5);
    start_clock();
    wait_edges(Dwell);

    $display("bench: clock stopped low, EN dropped and raised while stopped");
    set_mode(2'b11);
    wait_edges(Dwell);
    stop_clock(1'b0);
    stand(2);
    drive_enable(1'b0);
    stand(2);
    tm = 2'b10;
    stand(2);
    drive_enable(1'b1);
    stand(2);
    start_clock();
    wait_edges(Dwell);

    $display("bench: clock stopped high, EN dropped and raised while stopped");
    stop_clock(1'b1);
    stand(2);
    drive_enable(1'b0);
    stand(2);
    tm = 2'b11;
    stand(2);
    drive_enable(1'b1);
    stand(2);
    start_clock();
    wait_edges(Dwell);

    // An ACQUIRE length check that never ran is a failure
    $display("bench: %0d ACQUIRE states ran to their end", acquire_ends);
    if (acquire_ends == 0) fail("no ACQUIRE ran to its end");

    $display("bench result: %0d failures in %0d checks", failures, checks);
    $finish;
  end

endmodule
