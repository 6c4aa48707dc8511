// The wake testbench's PD and Vctrl schedule, co-simulated through d_cosim. Each release is held
// until CLK_READY and ten CLK_OUT rises have passed, as a sensor clocked by CLK_OUT would, so that
// the run lasts as long as the macro takes and a slow CLK_READY is still measured. The vectors
// follow d_cosim's order, the first node of an instance's vector on the top bit.
`timescale 1ns / 1ps

module wake_stim (
    input  logic [1:0] in_bits,
    output logic [2:0] out_bits
);

  logic ready, clk_out;
  logic run = 1'b0;
  logic fast = 1'b0;
  logic done = 1'b0;

  assign ready = in_bits[1];
  assign clk_out = in_bits[0];
  assign out_bits = {run, fast, done};

  // CLK_READY, then the given CLK_OUT rises, then the given delay in ns
  task automatic after_ready(input int rises, input int delay);
    wait (ready);
    repeat (rises) @(posedge clk_out);
    #(delay);
  endtask

  // The three entries with CLK_READY high come 1, 8 and 17 ns after a CLK_OUT rise: early and late
  // in the high half of a 25 ns period and in its low half, so a pulse in flight is cut at
  // different phases.
  initial begin
    // settled release: the operating point holds PD high
    #5 run = 1'b1;

    // short power-down
    after_ready(10, 1);
    run = 1'b0;
    #40 run = 1'b1;

    // a release cut 150 ns in, then another after 40 ns
    after_ready(10, 8);
    run = 1'b0;
    #40 run = 1'b1;
    #150 run = 1'b0;
    #40 run = 1'b1;

    // Vctrl for 0.96 GHz, stepped during a 150 ns power-down
    after_ready(10, 17);
    run  = 1'b0;
    fast = 1'b1;
    #150 run = 1'b1;

    // 32 periods for the divide ratio, and one spare
    after_ready(34, 2);
    done = 1'b1;
  end

endmodule
