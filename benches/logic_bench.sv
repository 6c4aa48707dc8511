// Self-checking testbench of the wake-up sequencer inside the real-number model
module logic_bench;

  timeunit 1ns; timeprecision 1fs;

  // edge times are whole femtoseconds, so a pulse width is exact to a few of them
  localparam real TOLERANCE_NS = 1e-5;
  localparam real SAMPLE_NS = 0.01;

  real  vctrl = 0.7;
  logic pd = 1'b1;
  logic clk_int, clk_out, clk_ready;

  outpace_clock dut (
      .VCTRL         (vctrl),
      .PD            (pd),
      .CLK_INT       (clk_int),
      .CLK_OUT       (clk_out),
      .CLK_READY     (clk_ready),
      .F_VCO_GHZ     (),
      .F_ILFD_GHZ    (),
      .F_CLK_INT_MHZ (),
      .LOCKED        (),
      .TRACK_PCT     (),
      .LOCK_RANGE_PCT(),
      .I_VDDA_MA     (),
      .P_VDDA_MW     ()
  );

  int n_wake;
  int failures = 0;
  int checks = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endfunction

  function automatic real period_ns();
    return 1000.0 / dut.f_clk_int_mhz(vctrl);
  endfunction

  // monitors

  int  edges = 0;
  real ready_ns = 0.0;
  real out_rise_ns = 0.0;
  bit  first_pulse = 1'b0;

  always @(negedge pd) edges = 0;
  always @(posedge clk_int) if (!pd) edges++;

  always @(clk_ready) begin
    if (pd) begin
      check(!clk_ready, "CLK_READY rose in power-down");
    end else begin
      check(clk_ready, "CLK_READY fell while PD was low");
      check(!clk_int, "CLK_READY changed while CLK_INT was high");
      if (clk_ready) begin
        check(edges == n_wake, $sformatf("CLK_READY after %0d rising CLK_INT edges, %0d expected",
                                         edges, n_wake));
        ready_ns = $realtime;
        first_pulse = 1'b1;
      end
    end
  end

  always @(posedge clk_out) begin
    check(clk_ready, "CLK_OUT rose before CLK_READY");
    out_rise_ns = $realtime;
  end

  // The first pulse after CLK_READY must be a whole CLK_INT high time: it starts on a CLK_INT
  // rise after CLK_READY and ends on the next CLK_INT fall.
  always @(negedge clk_out) begin
    if (first_pulse && !pd) begin
      first_pulse = 1'b0;
      check(out_rise_ns >= ready_ns, "first CLK_OUT pulse started before CLK_READY");
      check($realtime - out_rise_ns > period_ns() / 2.0 - TOLERANCE_NS &&
            $realtime - out_rise_ns < period_ns() / 2.0 + TOLERANCE_NS,
            $sformatf("first CLK_OUT pulse %.6f ns wide, CLK_INT high time %.6f ns",
                      $realtime - out_rise_ns, period_ns() / 2.0));
    end
  end

  // steps

  task automatic power_down(real duration_ns);
    pd = 1'b1;
    #(SAMPLE_NS);
    check(!clk_ready, "CLK_READY high in power-down");
    check(!clk_out, "CLK_OUT high in power-down");
    #(duration_ns - SAMPLE_NS);
    check(!clk_ready, "CLK_READY high at the end of power-down");
  endtask

  // CLK_READY must come before the rising CLK_INT edge after the last counted one.
  task automatic wake();
    pd = 1'b0;
    fork
      wait (clk_ready);
      repeat (n_wake + 1) @(posedge clk_int);
    join_any
    disable fork;
    check(clk_ready, $sformatf("no CLK_READY within %0d rising CLK_INT edges", n_wake + 1));
  endtask

  task automatic run_cycles(int cycles);
    repeat (cycles) @(posedge clk_int);
    check(!first_pulse, "no whole CLK_OUT pulse after CLK_READY");
  endtask

  // An asynchronous clear is seen only when PD comes while CLK_INT is low, since the model
  // stops CLK_INT low at PD and so gives a falling edge whenever it was high.
  task automatic clock_low();
    @(negedge clk_int);
    #(period_ns() / 8.0);
  endtask

  // a count from a settled power-down, cut by PD after the given number of rising CLK_INT edges
  task automatic cut(int counted, real delay_ns, real duration_ns);
    power_down(100.0);
    pd = 1'b0;
    repeat (counted) @(posedge clk_int);
    #(delay_ns);
    check(!clk_ready, $sformatf("CLK_READY high %0d rising CLK_INT edges after PD fell", counted));
    power_down(duration_ns);
  endtask

  // Bound on simulated time, in case the model stops clocking
  initial begin
    #(100_000);
    $fatal(1, "logic_bench: the sequence did not end within 100 us");
  end

  initial begin
    wait (dut.loaded);
    n_wake = dut.sequencer.N_WAKE;

    // settled power-down at 55 MHz
    vctrl = 0.7;
    power_down(200.0);
    wake();
    run_cycles(8);

    // PD of one CLK_INT period, and of 1 ns, after CLK_READY, with CLK_INT high and low
    power_down(period_ns());
    wake();
    run_cycles(4);
    clock_low();
    power_down(period_ns());
    wake();
    run_cycles(4);
    power_down(1.0);
    wake();
    run_cycles(4);
    clock_low();
    power_down(1.0);
    wake();
    run_cycles(4);

    // counts cut by PD, each starting again from zero
    cut(7, period_ns() * 0.75, period_ns());
    wake();
    run_cycles(4);
    cut(n_wake - 1, period_ns() / 4.0, period_ns() / 2.0);
    wake();
    run_cycles(4);
    cut(n_wake - 1, period_ns() * 0.75, 1.0);
    wake();
    run_cycles(4);
    cut(n_wake, period_ns() / 4.0, period_ns() / 4.0);
    wake();
    run_cycles(4);

    // faster clock (75 MHz, locked) and free-running ILFD (52 MHz)
    vctrl = 0.3;
    power_down(100.0);
    wake();
    run_cycles(4);
    vctrl = 0.22;
    power_down(100.0);
    wake();
    run_cycles(4);

    // Vctrl moved during the count
    vctrl = 0.7;
    power_down(100.0);
    pd = 1'b0;
    repeat (5) @(posedge clk_int);
    vctrl = 0.6;
    wake();
    run_cycles(4);

    power_down(100.0);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
