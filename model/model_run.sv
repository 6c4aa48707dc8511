// One wake of the model at +vctrl=V, for the model bench
module model_run;

  timeunit 1ns; timeprecision 1fs;

  localparam real PD_NS = 50.0;
  localparam int  PERIODS = 32;

  real  vctrl = 0.0;
  logic pd = 1'b1;
  logic clk_int, clk_out, clk_ready;
  real  f_vco_ghz, track_pct, lock_range_pct, i_vdda_ma, p_vdda_mw;

  outpace_clock dut (
      .VCTRL         (vctrl),
      .PD            (pd),
      .CLK_INT       (clk_int),
      .CLK_OUT       (clk_out),
      .CLK_READY     (clk_ready),
      .F_VCO_GHZ     (f_vco_ghz),
      .F_ILFD_GHZ    (),
      .F_CLK_INT_MHZ (),
      .LOCKED        (),
      .TRACK_PCT     (track_pct),
      .LOCK_RANGE_PCT(lock_range_pct),
      .I_VDDA_MA     (i_vdda_ma),
      .P_VDDA_MW     (p_vdda_mw)
  );

  initial begin
    string text;
    int    n_wake;
    real   t_release, t_ready_ns, t_first, f_out_mhz, p_run_mw;

    if (!$value$plusargs("vctrl=%s", text) || !dut.is_number(text))
      $fatal(1, "model_run: give the control voltage as +vctrl=V");
    vctrl = text.atoreal();
    wait (dut.loaded);
    n_wake = dut.sequencer.N_WAKE;

    // power-down, then release
    #(PD_NS);
    pd = 1'b0;
    t_release = $realtime;
    if (dut.f_clk_int_mhz(vctrl) <= 0)
      $fatal(1, "model_run: no clock at Vctrl = %g V, the VCO is dead there", vctrl);

    // CLK_READY within twice the sequencer's count
    fork
      wait (clk_ready);
      repeat (2 * n_wake) @(posedge clk_int);
    join_any
    disable fork;
    if (!clk_ready)
      $fatal(1, "model_run: no CLK_READY within %0d CLK_INT cycles at Vctrl = %g V", 2 * n_wake,
             vctrl);
    t_ready_ns = $realtime - t_release;

    // CLK_OUT over whole periods
    @(posedge clk_out);
    t_first = $realtime;
    repeat (PERIODS) @(posedge clk_out);
    f_out_mhz = 1000.0 * PERIODS / ($realtime - t_first);
    p_run_mw = p_vdda_mw;

    // power-down current
    pd = 1'b1;
    #(PD_NS);

    $display("f_out_mhz = %.9g", f_out_mhz);
    $display("f_vco_ghz = %.9g", f_vco_ghz);
    $display("track_pct = %.9g", track_pct);
    $display("lock_range_pct = %.9g", lock_range_pct);
    $display("t_ready_ns = %.9g", t_ready_ns);
    $display("p_run_mw = %.9g", p_run_mw);
    $display("i_pd_ua = %.9g", 1000.0 * i_vdda_ma);
    $finish(0);
  end

endmodule
