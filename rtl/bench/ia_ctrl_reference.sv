// Control logic reference model

`timescale 1ns / 1ps

module ia_ctrl_reference;

  // Timing in rising clock edges after EN
  // The reset is held for the first two edges, so the first TM sample is
  // taken on the third. That sample sets the mode one edge later without a
  // new SETTLE, and every later sample reaches the mode two edges after it
  // is taken.
  localparam int ResetEdges = 2;
  localparam int SampleDelay = 2;
  localparam int SettlePeriods = 8;
  localparam int ParkPeriods = 1;
  localparam int AcquirePeriods = 24;
  localparam int StepHalfPeriods = 32;
  localparam int History = 8;

  localparam bit [1:0] Normal = 2'b00;
  localparam bit [1:0] ChopStopped = 2'b01;
  localparam bit [1:0] TestStep = 2'b11;

  bit hold;
  bit short;
  bit settle;
  bit park;
  bit step;
  bit stepb;
  bit acquire;

  int edges;
  bit [1:0] samples[History];
  bit [1:0] mode;
  int settle_start;
  int step_restart;
  bit stopping;

  initial disable_logic();

  // Rest while EN is low
  // SETTLE after EN counts its periods from the first rising edge.
  function automatic void disable_logic();
    edges = 0;
    mode = Normal;
    settle_start = 1;
    step_restart = 0;
    stopping = 1'b0;
    update();
  endfunction

  // Advance by one rising clock edge with EN high
  function automatic void clock_edge(bit [1:0] tm);
    int first;
    bit [1:0] delivered;

    edges++;
    first = ResetEdges + 1;
    if (edges >= first) samples[edges % History] = tm;

    if (edges == first + 1) begin
      mode = samples[first % History];
    end else if (edges >= first + SampleDelay) begin
      delivered = samples[(edges - SampleDelay) % History];

      // Leave test-step one edge after the running step stops
      // If TM is back at test-step by then, the step starts again from its
      // first half period without a SETTLE.
      if (stopping) begin
        stopping = 1'b0;
        if (delivered != mode) begin
          mode = delivered;
          settle_start = edges;
        end else begin
          step_restart = edges;
        end
      end else if (delivered != mode) begin
        if (mode == TestStep && (step || stepb)) begin
          stopping = 1'b1;
        end else begin
          mode = delivered;
          settle_start = edges;
        end
      end
    end

    update();
  endfunction

  // Derive the outputs from the mode and the edge count
  function automatic void update();
    int settle_end;
    int park_end;
    int acquire_end;
    int half_periods;
    int step_start;

    settle_end = settle_start + SettlePeriods;
    park_end = settle_end + ParkPeriods;
    acquire_end = park_end + AcquirePeriods;

    hold = (mode == ChopStopped);
    settle = (edges < settle_end);
    park = (edges < park_end);
    acquire = (edges >= park_end && edges < acquire_end);
    short = mode[1] || park;

    // The step starts when ACQUIRE ends
    step_start = (step_restart > acquire_end) ? step_restart : acquire_end;
    if (mode == TestStep && !stopping && edges >= step_start) begin
      half_periods = (edges - step_start) / StepHalfPeriods;
      step = (half_periods % 2 == 0);
      stepb = !step;
    end else begin
      step = 1'b0;
      stepb = 1'b0;
    end
  endfunction

endmodule
