// Intcia control logic

`timescale 1ns / 1ps

module ia_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] tm,
    output logic       hold,
    output logic       short,
    output logic       settle,
    output logic       park,
    output logic       step,
    output logic       stepb,
    output logic       acquire
);

  localparam logic [1:0] ModeHold = 2'b01;
  localparam logic [1:0] ModeStep = 2'b11;

  // Release sequence in clock periods
  // One count runs through SETTLE, PARK and ACQUIRE. The count after EN starts
  // one lower, because the reset synchroniser adds two edges and the first of
  // them falls in a partial period.
  localparam logic [5:0] SettlePeriods = 6'd8;
  localparam logic [5:0] ParkPeriods = 6'd1;
  localparam logic [5:0] AcquirePeriods = 6'd24;
  localparam logic [5:0] ReleaseCount = SettlePeriods + ParkPeriods + AcquirePeriods;
  localparam logic [5:0] ReleaseCountEnable = ReleaseCount - 6'd1;
  localparam logic [5:0] ParkLast = AcquirePeriods + ParkPeriods;
  localparam logic [4:0] HalfStepLast = 5'd31;

  logic       enable_reset_n;
  logic [1:0] enable_sync;
  logic       reset_n;
  logic [1:0] tm_meta;
  logic [1:0] tm_sync;
  logic       sync_started;
  logic       sync_valid;
  logic [1:0] mode;
  logic [5:0] release_count;
  logic [4:0] step_count;

  logic       leaving_step;
  logic       mode_change;
  logic [1:0] mode_next;
  logic [5:0] release_next;
  logic       step_enable;

  // Apply the EN reset at time zero
  // The co-simulator sets its inputs before any process waits on them, so an
  // EN that starts low reaches no flop as a falling edge. The model therefore
  // copies EN one delta later. Synthesis takes EN as it is.
`ifdef SYNTHESIS
  assign enable_reset_n = en;
`else
  initial begin
    enable_reset_n = 1'b1;
    #0 enable_reset_n = en;
    forever @(en) enable_reset_n = en;
  end
`endif

  // Release the reset on a clock edge
  // The clock cell holds CLKB high while EN is low, so EN rising gives no
  // rising edge, and EN falling in the low half of CLK gives one together
  // with the reset.
  always_ff @(posedge clk or negedge enable_reset_n)
    if (!enable_reset_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};

  assign reset_n = enable_sync[1];

  // Synchronise TM
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tm_meta      <= 2'b00;
      tm_sync      <= 2'b00;
      sync_started <= 1'b0;
      sync_valid   <= 1'b0;
    end else begin
      tm_meta      <= tm;
      tm_sync      <= tm_meta;
      sync_started <= 1'b1;
      sync_valid   <= sync_started;
    end

  // Decode the next mode and release count
  // Until the synchroniser holds a real sample, the mode is loaded from its
  // first stage without a restart, so that a mode other than 00 at EN rising
  // does not stretch the first settle.
  always_comb begin
    // Stop a running step one period before leaving test-step
    // The loop then brings OUT back from the step plateau before SETTLE and
    // PARK start. Parked straight from the plateau, the OTA keeps that level
    // in its own nodes past the release, and the next chop-stopped reading
    // carries it.
    leaving_step = sync_valid && (mode == ModeStep) && (tm_sync != ModeStep) && (step || stepb);
    mode_change  = sync_valid && (tm_sync != mode) && !leaving_step;
    mode_next    = leaving_step ? mode : (sync_valid ? tm_sync : tm_meta);

    if (mode_change) release_next = ReleaseCount;
    else if (release_count != 6'd0) release_next = release_count - 6'd1;
    else release_next = 6'd0;

    // Start the test step when ACQUIRE ends, not when PARK ends
    // The loops settle from what they sense at OUT during ACQUIRE, and a step
    // running then would put 200 mV edges there that they take for an error.
    // Starting later also puts the first step edge on a settled output.
    step_enable = (mode_next == ModeStep) && (release_next == 6'd0) && !leaving_step;
  end

  // Register the mode outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode          <= 2'b00;
      release_count <= ReleaseCountEnable;
      hold          <= 1'b0;
      short         <= 1'b1;
      settle        <= 1'b1;
      park          <= 1'b1;
      acquire       <= 1'b0;
    end else begin
      mode          <= mode_next;
      release_count <= release_next;
      hold          <= (mode_next == ModeHold);
      short         <= mode_next[1] || (release_next > AcquirePeriods);
      settle        <= (release_next > ParkLast);
      park          <= (release_next > AcquirePeriods);
      acquire       <= (release_next != 6'd0) && (release_next <= AcquirePeriods);
    end

  // Divide the clock by 64 into the step level
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step       <= 1'b0;
      stepb      <= 1'b0;
      step_count <= 5'd0;
    end else if (!step_enable) begin
      step       <= 1'b0;
      stepb      <= 1'b0;
      step_count <= 5'd0;
    end else if (!step && !stepb) begin
      step       <= 1'b1;
      step_count <= 5'd0;
    end else begin
      step_count <= step_count + 5'd1;
      if (step_count == HalfStepLast) begin
        step  <= !step;
        stepb <= !stepb;
      end
    end

endmodule
