// Reset test of wake_seq in Icarus: READY must be known from power-down on
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int N_WAKE = 12;
  localparam int RESET_CYCLES = 32;
  localparam int WAKE_CYCLES = N_WAKE + 8;
  localparam real QUARTER_NS = 2.5;

  logic CLK_INT = 1'b0;
  logic PD = 1'b0;
  wire  READY;

  int unknown_outputs = 0;
  int wrong_outputs = 0;
  int samples = 0;
  int cycles = 0;

  wake_seq #(.N_WAKE(N_WAKE)) dut (
      .CLK_INT(CLK_INT),
      .PD(PD),
      .READY(READY)
  );

  // One sample of READY. Unknown and floating values are counted, and a known value must
  // match what the sequencer should show at this point.
  task automatic sample(input logic expected, input string where);
    samples++;
    if (READY !== 1'b0 && READY !== 1'b1) begin
      unknown_outputs++;
    end else if (READY !== expected) begin
      wrong_outputs++;
      $display("error: READY = %b at %0t ns (%s), expected %b", READY, $time, where, expected);
    end
  endtask

  // One CLK_INT cycle with a sample in the middle of each half
  task automatic cycle(input logic expected_high, input logic expected_low, input string where);
    CLK_INT = 1'b1;
    #(QUARTER_NS);
    sample(expected_high, where);
    #(QUARTER_NS);
    CLK_INT = 1'b0;
    #(QUARTER_NS);
    sample(expected_low, where);
    #(QUARTER_NS);
    cycles++;
  endtask

  initial begin
    // The design holds no initial values, so READY starts unknown. Nothing is sampled before PD.
    #(4 * QUARTER_NS);

    // Power-down with the clock running
    PD = 1'b1;
    #(QUARTER_NS);
    sample(1'b0, "power-down, clock stopped");
    for (int n = 1; n <= RESET_CYCLES; n++) begin
      cycle(1'b0, 1'b0, "power-down");
    end

    // PD falls only while CLK_INT is stopped, as in the macro
    #(2 * QUARTER_NS);
    PD = 1'b0;
    #(2 * QUARTER_NS);
    sample(1'b0, "release, clock stopped");

    // READY rises on the falling edge after the N_WAKE-th rising edge, and stays high
    for (int n = 1; n <= WAKE_CYCLES; n++) begin
      cycle(n > N_WAKE, n >= N_WAKE, "wake");
    end

    $display("READY sampled %0d times", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("cycles = %0d", cycles);
    if (wrong_outputs != 0) begin
      $fatal(1, "%0d samples of READY held the wrong known value", wrong_outputs);
    end
    $finish;
  end

endmodule
