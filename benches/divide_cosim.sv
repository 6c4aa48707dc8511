// The divide testbench's digital side for d_cosim: the sequencer from its RTL, and the stimulus
// that steps Vctrl. ngspice allows one d_cosim instance a circuit, so both share one library. Each
// step comes 2 ns after the 33rd CLK_OUT rise of the window before it, which holds the 32 periods
// that the ratio counts, so the run lasts as long as the macro takes. The first node of an
// instance's vector lands on the top bit.
`timescale 1ns / 1ps

module divide_cosim (
    input  logic [2:0] in_bits,
    output logic [3:0] out_bits
);

  // Vctrl settles for this long after a step before its window opens
  localparam int SETTLE_NS = 120;

  logic pd_n, clk_int, clk_out;
  logic ready;
  logic step_080 = 1'b0;
  logic step_096 = 1'b0;
  logic done = 1'b0;

  assign {pd_n, clk_int, clk_out} = in_bits;
  assign out_bits = {ready, step_080, step_096, done};

  // PD reaches us through the bench's kit inverter
  wake_seq sequencer (
      .CLK_INT(clk_int),
      .PD     (!pd_n),
      .READY  (ready)
  );

  // window of 33 rises, then the given delay in ns
  task automatic window(input int delay);
    repeat (33) @(posedge clk_out);
    #(delay);
  endtask

  initial begin
    wait (ready);
    window(2);
    step_080 = 1'b1;

    #(SETTLE_NS);
    window(2);
    step_096 = 1'b1;

    // a VCO edge past the last window edge for the count
    #(SETTLE_NS);
    window(3);
    done = 1'b1;
  end

endmodule
