// Wake-up sequencer of the clock macro. PD clears the count and READY at once, without a clock.
// Once PD is low we count N_WAKE rising edges of CLK_INT, long enough for the dividers to lock,
// and then set READY on the next falling edge. READY gates the output clock, so it must only
// change while CLK_INT is low, and it stays high until PD rises again.
module wake_seq #(
    parameter int N_WAKE = 12
) (
    input  logic CLK_INT,
    input  logic PD,
    output logic READY
);

  localparam int WIDTH = $clog2(N_WAKE + 1);

  logic [WIDTH-1:0] count;
  logic             counted;

  assign counted = (count == WIDTH'(N_WAKE));

  // saturating edge count
  always_ff @(posedge CLK_INT or posedge PD) begin
    if (PD) count <= '0;
    else if (!counted) count <= count + 1'b1;
  end

  // READY while CLK_INT is low
  always_ff @(negedge CLK_INT or posedge PD) begin
    if (PD) READY <= 1'b0;
    else if (counted) READY <= 1'b1;
  end

endmodule
