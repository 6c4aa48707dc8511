// Average VDDA power of the model over frames of wake-up, readout and power-down
module frame_power;

  timeunit 1ns; timeprecision 1fs;

  // Readout runs at the specification's fastest VCO frequency.
  localparam real F_READOUT_GHZ = 0.96;

  real  vctrl = 0.0;
  logic pd = 1'b1;
  logic clk_int, clk_ready;
  real  p_vdda_mw;

  outpace_clock dut (
      .VCTRL         (vctrl),
      .PD            (pd),
      .CLK_INT       (clk_int),
      .CLK_OUT       (),
      .CLK_READY     (clk_ready),
      .F_VCO_GHZ     (),
      .F_ILFD_GHZ    (),
      .F_CLK_INT_MHZ (),
      .LOCKED        (),
      .TRACK_PCT     (),
      .LOCK_RANGE_PCT(),
      .I_VDDA_MA     (),
      .P_VDDA_MW     (p_vdda_mw)
  );

  // energy in pJ (mW x ns), integrated at every step of the model's power
  real energy_pj = 0.0;
  real last_ns = 0.0;
  real last_mw = 0.0;

  function automatic void integrate();
    energy_pj += last_mw * ($realtime - last_ns);
    last_ns = $realtime;
    last_mw = p_vdda_mw;
  endfunction

  always @(p_vdda_mw) integrate();

  function automatic real number_arg(string name, real default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (!dut.is_number(text)) $fatal(1, "frame_power: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // comma-separated shares of the frame, in percent
  typedef real shares_t[$];

  function automatic shares_t share_args(string text);
    shares_t shares;
    string   word = "";
    for (int i = 0; i <= text.len(); i++) begin
      if (i == text.len() || text[i] == ",") begin
        if (!dut.is_number(word) || word.atoreal() <= 0 || word.atoreal() > 100)
          $fatal(1, "frame_power: share '%s' is not a percentage above 0", word);
        shares.push_back(word.atoreal());
        word = "";
      end else begin
        word = {word, string'(text[i])};
      end
    end
    return shares;
  endfunction

  task automatic wait_ready(int n_wake);
    fork
      wait (clk_ready);
      repeat (2 * n_wake) @(posedge clk_int);
    join_any
    disable fork;
    if (!clk_ready) $fatal(1, "frame_power: no CLK_READY within %0d CLK_INT cycles", 2 * n_wake);
  endtask

  initial begin
    string      text;
    real        frame_ns, readout_ns, frame_start_ns, start_ns, start_pj, p_running_mw, p_frame_mw;
    int         frames, n_wake;
    shares_t    shares;

    frame_ns = 1000.0 * number_arg("frame_us", 100.0);
    frames = int'(number_arg("frames", 4.0));
    if (!$value$plusargs("shares=%s", text)) text = "10,25,50,75";
    shares = share_args(text);
    if (frame_ns <= 0 || frames < 1) $fatal(1, "frame_power: give a positive frame_us and frames");

    wait (dut.loaded);
    n_wake = dut.sequencer.N_WAKE;
    vctrl = dut.vctrl_for_f_vco(F_READOUT_GHZ);
    $display("vctrl_v = %.9g", vctrl);
    $display("frame_us = %.9g", frame_ns / 1000.0);
    #(frame_ns);

    // clock left running, over one frame after CLK_READY
    pd = 1'b0;
    wait_ready(n_wake);
    integrate();
    start_ns = $realtime;
    start_pj = energy_pj;
    #(frame_ns);
    integrate();
    p_running_mw = (energy_pj - start_pj) / ($realtime - start_ns);
    $display("p_running_mw = %.9g", p_running_mw);
    pd = 1'b1;
    #(frame_ns);

    // frames of wake-up, readout for a share of the frame, and power-down
    $display("share_pct  p_frame_mw  of_running_pct");
    foreach (shares[i]) begin
      readout_ns = frame_ns * shares[i] / 100.0;
      integrate();
      start_ns = $realtime;
      start_pj = energy_pj;
      repeat (frames) begin
        frame_start_ns = $realtime;
        pd = 1'b0;
        wait_ready(n_wake);
        #(readout_ns);
        pd = 1'b1;
        if ($realtime - frame_start_ns > frame_ns)
          $fatal(1, "frame_power: wake-up and a %g%% readout overrun the %g us frame", shares[i],
                 frame_ns / 1000.0);
        #(frame_start_ns + frame_ns - $realtime);
      end
      integrate();
      p_frame_mw = (energy_pj - start_pj) / ($realtime - start_ns);
      $display("%9g  %10.9g  %14.2f", shares[i], p_frame_mw, 100.0 * p_frame_mw / p_running_mw);
    end
    $finish(0);
  end

endmodule
