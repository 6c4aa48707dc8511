// Sequencer pins as bit vectors for ngspice's d_cosim, whose Verilator shim takes one input vector
// and one output vector. The first node of the instance's input vector lands on the top bit. PD
// reaches us through the bench's kit inverter, so in_bits[1] is PD inverted.
module wake_seq_cosim (
    input  logic [1:0] in_bits,
    output logic [0:0] out_bits
);

  wake_seq sequencer (
      .CLK_INT(in_bits[0]),
      .PD     (!in_bits[1]),
      .READY  (out_bits[0])
  );

endmodule
