// Real-number model of the outpace_clock macro, with the wake-up sequencer's own RTL inside.
// Every figure comes from a parameter file (+params=FILE) written from block simulations at one
// corner: the VCO and free-running ILFD against Vctrl, the ILFD's lock window, the delay from PD
// release to the first CLK_INT edge, and the VDDA current. The ILFD divides by two while the VCO
// sits inside its lock window and runs at its own frequency otherwise, and CLK_INT is an eighth
// of the ILFD output, toggled at the half period that Vctrl gives at each edge.
module outpace_clock (
    input  real  VCTRL,
    input  logic PD,
    output logic CLK_INT,
    output logic CLK_OUT,
    output logic CLK_READY,
    output real  F_VCO_GHZ,
    output real  F_ILFD_GHZ,
    output real  F_CLK_INT_MHZ,
    output logic LOCKED,
    output real  TRACK_PCT,
    output real  LOCK_RANGE_PCT,
    output real  I_VDDA_MA,
    output real  P_VDDA_MW
);

  timeunit 1ns; timeprecision 1fs;

  typedef string words_t[$];
  typedef real   table_t[$];

  // parameters
  string  params_path;
  string  corner;
  real    vdd_v;
  real    c_load_pf;
  table_t grid_vctrl_v;
  table_t grid_f_vco_ghz;
  table_t grid_f_free_ghz;
  table_t grid_i_run_ma;
  real    lock_low_pct;
  real    lock_high_pct;
  real    t_start_ns;
  real    i_pd_ua;
  bit     loaded = 1'b0;

  // parameter file reader

  function automatic words_t split_words(string line);
    words_t words;
    string  word = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (line[i] inside {" ", "\t", "\r", "\n"}) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
    return words;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with digits on at least one side of the point
  function automatic bit is_number(string text);
    int i = 0;
    int mantissa = 0;
    int exponent = 0;
    if (i < text.len() && text[i] inside {"+", "-"}) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      mantissa++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 1'b0;
    if (i < text.len() && text[i] inside {"e", "E"}) begin
      i++;
      if (i < text.len() && text[i] inside {"+", "-"}) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent++;
      end
      if (exponent == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  task automatic read_list(input string key, input words_t words, input int line_number,
                           output table_t values);
    values = {};
    foreach (words[i]) begin
      if (!is_number(words[i]))
        $fatal(1, "outpace_clock: %s line %0d: %s value '%s' is not a number", params_path,
               line_number, key, words[i]);
      values.push_back(words[i].atoreal());
    end
  endtask

  task automatic read_value(input string key, input words_t words, input int line_number,
                            output real value);
    table_t values;
    if (words.size() != 1)
      $fatal(1, "outpace_clock: %s line %0d: %s takes one value, found %0d", params_path,
             line_number, key, words.size());
    read_list(key, words, line_number, values);
    value = values[0];
  endtask

  task automatic load_params(input string path);
    int     file;
    int     line_number = 0;
    string  line;
    string  key;
    words_t words;
    int     seen[string];
    string  required[$] = '{
        "corner", "vdd_v", "c_load_pf", "grid_vctrl_v", "grid_f_vco_ghz", "grid_f_free_ghz",
        "grid_i_run_ma", "lock_low_pct", "lock_high_pct", "t_start_ns", "i_pd_ua"
    };
    int     live = 0;
    int     spans = 0;

    params_path = path;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "outpace_clock: cannot open the parameter file '%s'", path);

    while ($fgets(line, file) > 0) begin
      line_number++;
      words = split_words(line);
      if (words.size() == 0) continue;
      key = words.pop_front();
      if (seen.exists(key))
        $fatal(1, "outpace_clock: %s line %0d: %s is given again (first on line %0d)", path,
               line_number, key, seen[key]);
      seen[key] = line_number;
      if (words.size() == 0)
        $fatal(1, "outpace_clock: %s line %0d: %s has no value", path, line_number, key);
      case (key)
        "corner": begin
          if (words.size() != 1)
            $fatal(1, "outpace_clock: %s line %0d: corner takes one name", path, line_number);
          corner = words[0];
        end
        "vdd_v":           read_value(key, words, line_number, vdd_v);
        "c_load_pf":       read_value(key, words, line_number, c_load_pf);
        "lock_low_pct":    read_value(key, words, line_number, lock_low_pct);
        "lock_high_pct":   read_value(key, words, line_number, lock_high_pct);
        "t_start_ns":      read_value(key, words, line_number, t_start_ns);
        "i_pd_ua":         read_value(key, words, line_number, i_pd_ua);
        "grid_vctrl_v":    read_list(key, words, line_number, grid_vctrl_v);
        "grid_f_vco_ghz":  read_list(key, words, line_number, grid_f_vco_ghz);
        "grid_f_free_ghz": read_list(key, words, line_number, grid_f_free_ghz);
        "grid_i_run_ma":   read_list(key, words, line_number, grid_i_run_ma);
        default: $fatal(1, "outpace_clock: %s line %0d: unknown key %s", path, line_number, key);
      endcase
    end
    $fclose(file);

    foreach (required[i])
      if (!seen.exists(required[i]))
        $fatal(1, "outpace_clock: %s has no %s", path, required[i]);

    // grid
    if (grid_f_vco_ghz.size() != grid_vctrl_v.size() ||
        grid_f_free_ghz.size() != grid_vctrl_v.size() ||
        grid_i_run_ma.size() != grid_vctrl_v.size())
      $fatal(1, "outpace_clock: %s: grid lists of unequal length (%0d, %0d, %0d and %0d values)",
             path, grid_vctrl_v.size(), grid_f_vco_ghz.size(), grid_f_free_ghz.size(),
             grid_i_run_ma.size());
    for (int i = 1; i < grid_vctrl_v.size(); i++)
      if (grid_vctrl_v[i] <= grid_vctrl_v[i-1])
        $fatal(1, "outpace_clock: %s: grid_vctrl_v is not ascending at %g V", path,
               grid_vctrl_v[i]);
    foreach (grid_vctrl_v[i])
      if (grid_f_vco_ghz[i] < 0 || grid_f_free_ghz[i] < 0 || grid_i_run_ma[i] < 0)
        $fatal(1, "outpace_clock: %s: negative frequency or current at %g V", path,
               grid_vctrl_v[i]);
    foreach (grid_f_vco_ghz[i]) begin
      if (grid_f_vco_ghz[i] > 0) live++;
      if (i > 0 && grid_f_vco_ghz[i] > 0 && grid_f_vco_ghz[i-1] > 0) spans++;
    end
    if (live < 2)
      $fatal(1, "outpace_clock: %s: grid_f_vco_ghz has %0d live points, at least two are needed",
             path, live);
    if (spans == 0)
      $fatal(1, "outpace_clock: %s: no two neighbouring grid points of grid_f_vco_ghz are live",
             path);

    // scalars
    if (vdd_v <= 0) $fatal(1, "outpace_clock: %s: vdd_v must be positive", path);
    if (c_load_pf < 0 || t_start_ns < 0 || i_pd_ua < 0)
      $fatal(1, "outpace_clock: %s: c_load_pf, t_start_ns and i_pd_ua must not be negative", path);
    if (lock_low_pct <= -100 || lock_low_pct >= lock_high_pct)
      $fatal(1, "outpace_clock: %s: the lock window %g to %g %% is empty", path, lock_low_pct,
             lock_high_pct);
  endtask

  // equations

  // Piecewise linear between neighbouring live points; zero where either neighbour is dead and
  // outside the grid, so a dead edge is never extrapolated across.
  function automatic real live_between(table_t values, real vctrl);
    foreach (grid_vctrl_v[i]) if (vctrl == grid_vctrl_v[i]) return values[i];
    for (int i = 0; i + 1 < grid_vctrl_v.size(); i++) begin
      if (vctrl > grid_vctrl_v[i] && vctrl < grid_vctrl_v[i+1]) begin
        if (values[i] <= 0 || values[i+1] <= 0) return 0.0;
        return values[i] + (values[i+1] - values[i]) * (vctrl - grid_vctrl_v[i])
                          / (grid_vctrl_v[i+1] - grid_vctrl_v[i]);
      end
    end
    return 0.0;
  endfunction

  // The supply current is measured at every grid point, dead or live. Outside the grid it is held
  // at the nearest end point.
  function automatic real across_grid(table_t values, real vctrl);
    if (vctrl <= grid_vctrl_v[0]) return values[0];
    for (int i = 0; i + 1 < grid_vctrl_v.size(); i++)
      if (vctrl <= grid_vctrl_v[i+1])
        return values[i] + (values[i+1] - values[i]) * (vctrl - grid_vctrl_v[i])
                          / (grid_vctrl_v[i+1] - grid_vctrl_v[i]);
    return values[grid_vctrl_v.size()-1];
  endfunction

  function automatic real f_vco_ghz(real vctrl);
    return live_between(grid_f_vco_ghz, vctrl);
  endfunction

  function automatic real f_free_ghz(real vctrl);
    return live_between(grid_f_free_ghz, vctrl);
  endfunction

  function automatic bit locked_at(real vctrl);
    real pull_pct;
    if (f_vco_ghz(vctrl) <= 0 || f_free_ghz(vctrl) <= 0) return 1'b0;
    pull_pct = 100.0 * (f_vco_ghz(vctrl) / (2.0 * f_free_ghz(vctrl)) - 1.0);
    return pull_pct >= lock_low_pct && pull_pct <= lock_high_pct;
  endfunction

  // A dead VCO stops the clock, whatever the free-running ILFD would do.
  function automatic real f_ilfd_ghz(real vctrl);
    if (f_vco_ghz(vctrl) <= 0) return 0.0;
    return locked_at(vctrl) ? f_vco_ghz(vctrl) / 2.0 : f_free_ghz(vctrl);
  endfunction

  function automatic real f_clk_int_mhz(real vctrl);
    return 1000.0 * f_ilfd_ghz(vctrl) / 8.0;
  endfunction

  function automatic real track_pct(real vctrl);
    if (f_vco_ghz(vctrl) <= 0) return 0.0;
    return 100.0 * (f_free_ghz(vctrl) / (f_vco_ghz(vctrl) / 2.0) - 1.0);
  endfunction

  // Half the locked input span over its centre
  function automatic real lock_range_pct();
    real f_high = 1.0 + lock_high_pct / 100.0;
    real f_low = 1.0 + lock_low_pct / 100.0;
    return 100.0 * (f_high - f_low) / (f_high + f_low);
  endfunction

  // The running current was measured with CLK_OUT switching c_load_pf. Before CLK_READY the output
  // is held low, so that charge is taken off (pF x V x MHz gives uA).
  function automatic real i_vdda_ma(real vctrl, bit power_down, bit ready);
    real current;
    if (power_down) return i_pd_ua / 1000.0;
    current = across_grid(grid_i_run_ma, vctrl);
    if (!ready) current -= c_load_pf * vdd_v * f_clk_int_mhz(vctrl) / 1000.0;
    return current;
  endfunction

  // Lowest Vctrl at which the VCO runs at f_ghz, between neighbouring live points
  function automatic real vctrl_for_f_vco(real f_ghz);
    real f_a, f_b;
    for (int i = 0; i < grid_vctrl_v.size(); i++) begin
      f_a = grid_f_vco_ghz[i];
      if (f_a > 0 && f_a == f_ghz) return grid_vctrl_v[i];
      if (i + 1 == grid_vctrl_v.size()) break;
      f_b = grid_f_vco_ghz[i+1];
      if (f_a > 0 && f_b > 0 && (f_ghz - f_a) * (f_ghz - f_b) < 0)
        return grid_vctrl_v[i] + (grid_vctrl_v[i+1] - grid_vctrl_v[i]) * (f_ghz - f_a)
                                 / (f_b - f_a);
    end
    $fatal(1, "outpace_clock: %s: at corner %s no live span of grid_f_vco_ghz reaches %g GHz",
           params_path, corner, f_ghz);
    return 0.0;
  endfunction

  // sequencer and output gate

  wake_seq sequencer (
      .CLK_INT(CLK_INT),
      .PD     (PD),
      .READY  (CLK_READY)
  );

  assign CLK_OUT = CLK_INT & CLK_READY;

  // CLK_INT

  // A dead VCO leaves CLK_INT where it stopped until Vctrl moves.
  task automatic run_clock();
    #(t_start_ns);
    forever begin
      if (f_clk_int_mhz(VCTRL) > 0) begin
        CLK_INT = !CLK_INT;
        #(500.0 / f_clk_int_mhz(VCTRL));
      end else begin
        @(VCTRL);
      end
    end
  endtask

  // Each release starts a fresh clock, and PD stops it low, even part way through t_start_ns.
  initial begin
    CLK_INT = 1'b0;
    wait (loaded);
    forever begin
      wait (!PD);
      fork
        run_clock();
        @(posedge PD);
      join_any
      disable fork;
      CLK_INT = 1'b0;
    end
  end

  // parameters, then the analog outputs on every change
  initial begin
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "outpace_clock: no parameter file, give +params=FILE");
    load_params(params_path);
    LOCK_RANGE_PCT = lock_range_pct();
    loaded = 1'b1;
    forever begin
      F_VCO_GHZ = f_vco_ghz(VCTRL);
      F_ILFD_GHZ = f_ilfd_ghz(VCTRL);
      F_CLK_INT_MHZ = f_clk_int_mhz(VCTRL);
      LOCKED = locked_at(VCTRL);
      TRACK_PCT = track_pct(VCTRL);
      I_VDDA_MA = i_vdda_ma(VCTRL, PD, CLK_READY);
      P_VDDA_MW = vdd_v * I_VDDA_MA;
      @(VCTRL or PD or CLK_READY);
    end
  end

endmodule
