// Control logic reset test

`timescale 1ns / 1ps

module ia_ctrl_reset;

  localparam longint Period = 250_000;
  localparam longint HalfPeriod = Period / 2;
  localparam longint QuarterPeriod = Period / 4;
  localparam int ReportLimit = 20;

  // Long enough for the release and two whole step periods
  localparam int ReleasePeriods = 170;

  logic clock;
  logic enable;
  logic [1:0] tm;
  logic clock_gated;
  logic [6:0] outputs;

  // Second copy held in reset from time zero with its clock stopped
  logic cold_clock;
  logic cold_enable;
  logic [1:0] cold_tm;
  logic cold_clock_gated;
  logic [6:0] cold_outputs;

  int unknowns;
  int checks;
  bit reset_seen;

  assign clock_gated = clock | !enable;
  assign cold_clock_gated = cold_clock | !cold_enable;

  ia_ctrl dut (
      .clk(clock_gated),
      .en(enable),
      .tm(tm),
      .hold(outputs[5]),
      .short(outputs[4]),
      .settle(outputs[3]),
      .park(outputs[2]),
      .step(outputs[1]),
      .stepb(outputs[0]),
      .acquire(outputs[6])
  );

  ia_ctrl cold (
      .clk(cold_clock_gated),
      .en(cold_enable),
      .tm(cold_tm),
      .hold(cold_outputs[5]),
      .short(cold_outputs[4]),
      .settle(cold_outputs[3]),
      .park(cold_outputs[2]),
      .step(cold_outputs[1]),
      .stepb(cold_outputs[0]),
      .acquire(cold_outputs[6])
  );

  // Count unknown and floating output bits
  function automatic void count(string where, logic [6:0] value);
    checks++;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if ($isunknown(value[bit_index])) begin
        unknowns++;
        if (unknowns <= ReportLimit)
          $display("unknown output at %0.3f us, %s: outputs %b", $realtime / 1000.0, where, value);
      end
  endfunction

  // Check both copies every quarter period
  task automatic watch(string where, int periods);
    repeat (4 * periods) begin
      #QuarterPeriod;
      count(where, outputs);
      count({"held copy, ", where}, cold_outputs);
    end
  endtask

  // Check both copies just after every clock edge that follows a reset
  always @(clock_gated) #1 if (reset_seen) count("clock edge", outputs);
  always @(cold_clock_gated) #1 count("held copy, clock edge", cold_outputs);

  // Put an unknown value on every register
  // Release keeps the forced value until the next assignment, so the
  // registers stay unknown until the reset or a clock edge reaches them.
  task automatic scramble();
    reset_seen = 1'b0;
    force dut.enable_reset_n = 1'bx;
    force dut.enable_sync = 2'bxx;
    force dut.tm_meta = 2'bxx;
    force dut.tm_sync = 2'bxx;
    force dut.sync_started = 1'bx;
    force dut.sync_valid = 1'bx;
    force dut.mode = 2'bxx;
    force dut.release_count = 6'bxxxxxx;
    force dut.step_count = 5'bxxxxx;
    force dut.hold = 1'bx;
    force dut.short = 1'bx;
    force dut.settle = 1'bx;
    force dut.park = 1'bx;
    force dut.step = 1'bx;
    force dut.stepb = 1'bx;
    force dut.acquire = 1'bx;
    #1;
    release dut.enable_reset_n;
    release dut.enable_sync;
    release dut.tm_meta;
    release dut.tm_sync;
    release dut.sync_started;
    release dut.sync_valid;
    release dut.mode;
    release dut.release_count;
    release dut.step_count;
    release dut.hold;
    release dut.short;
    release dut.settle;
    release dut.park;
    release dut.step;
    release dut.stepb;
    release dut.acquire;
  endtask

  // Run the clock for a number of periods
  task automatic run_clock(int periods);
    repeat (periods) begin
      #HalfPeriod clock = 1'b1;
      #HalfPeriod clock = 1'b0;
    end
  endtask

  // Stop a test that hangs
  initial begin
    #(100_000 * Period);
    $display("reset test stopped by its watchdog at %0.3f us", $realtime / 1000.0);
    $finish;
  end

  // Held copy: EN low from time zero, clock stopped, then released
  initial begin
    cold_enable = 1'b0;
    cold_clock = 1'b0;
    cold_tm = 2'b11;
    #(10 * Period);
    repeat (5) begin
      #HalfPeriod cold_clock = 1'b1;
      #HalfPeriod cold_clock = 1'b0;
    end
    #QuarterPeriod cold_enable = 1'b1;
    repeat (ReleasePeriods) begin
      #HalfPeriod cold_clock = 1'b1;
      #HalfPeriod cold_clock = 1'b0;
    end
  end

  initial begin
    unknowns = 0;
    checks = 0;
    reset_seen = 1'b0;

    // Power up with every input unknown
    $display("reset: power-up with CLK, EN and TM unknown");
    clock = 1'bx;
    enable = 1'bx;
    tm = 2'bxx;
    #(2 * Period);

    $display("reset: EN low with CLK and TM still unknown");
    enable = 1'b0;
    reset_seen = 1'b1;
    #1 count("EN falling", outputs);
    watch("EN low, CLK unknown", 2);

    $display("reset: clock starts while EN is low");
    clock = 1'b0;
    watch("EN low, CLK low", 1);
    run_clock(4);

    $display("reset: release in test-step mode");
    tm = 2'b11;
    #QuarterPeriod enable = 1'b1;
    run_clock(ReleasePeriods);

    // Unknown registers with the clock running
    $display("reset: unknown registers, EN falling in the low half of CLK");
    scramble();
    #(3 * QuarterPeriod) enable = 1'b0;
    reset_seen = 1'b1;
    #1 count("EN falling", outputs);
    run_clock(4);
    #QuarterPeriod enable = 1'b1;
    run_clock(ReleasePeriods);

    $display("reset: unknown registers, EN falling in the high half of CLK");
    scramble();
    #HalfPeriod clock = 1'b1;
    #QuarterPeriod enable = 1'b0;
    reset_seen = 1'b1;
    #1 count("EN falling", outputs);
    #QuarterPeriod clock = 1'b0;
    run_clock(4);
    #QuarterPeriod enable = 1'b1;
    run_clock(ReleasePeriods);

    // Unknown registers with the clock stopped
    $display("reset: unknown registers, EN falling with the clock stopped");
    scramble();
    #QuarterPeriod enable = 1'b0;
    reset_seen = 1'b1;
    #1 count("EN falling", outputs);
    watch("EN low, clock stopped", 4);
    #QuarterPeriod enable = 1'b1;
    watch("EN high, clock stopped", 2);
    run_clock(ReleasePeriods);

    // Unknown registers and inputs during the reset
    $display("reset: unknown registers, CLK and TM unknown while EN is low");
    scramble();
    clock = 1'bx;
    tm = 2'bxx;
    #QuarterPeriod enable = 1'b0;
    reset_seen = 1'b1;
    #1 count("EN falling", outputs);
    watch("EN low, CLK and TM unknown", 2);
    clock = 1'b0;
    tm = 2'b01;
    run_clock(4);
    #QuarterPeriod enable = 1'b1;
    run_clock(20);
    tm = 2'b11;
    run_clock(ReleasePeriods);

    $display("reset result: %0d unknowns in %0d checks", unknowns, checks);
    $finish;
  end

endmodule
