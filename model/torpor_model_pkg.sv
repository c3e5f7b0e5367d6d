// -----------------------------------------------------------------------------
// torpor_model_pkg.sv    parameters, filter solution and assertion log
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

package torpor_model_pkg;

  localparam int BANDS      = 8;
  localparam int MAX_POINTS = 64;

  // Delays are rounded to whole time units in Verilator, so the models count in fs.
  localparam real SECOND = 1e15;

  // ===========================================================================
  // Parameters
  // ===========================================================================

  real vdd, vmid, divide;
  int  points;
  real vctrl_point [MAX_POINTS];
  real freq_point  [BANDS][MAX_POINTS];
  real icp_up      [BANDS];
  real icp_dn      [BANDS];
  real pfd_reset, r1, c1, c2, leak_vctrl, leak_vcref;
  real bias_pole, bias_start, ring_start, preset_tau;
  // The ring's error after a kick, held over the wake check's count; a
  // parameter file without the pair (a settling run's or a typed-in loop's)
  // gives none.
  real wake_error = 0, wake_hold = 0;
  bit  loaded = 0;

  real table_value [string];

  function automatic void fail(string message);
    $display("error: %s", message);
    $fatal(1, "bad parameter file");
  endfunction

  function automatic real value_of(string name);
    if (!table_value.exists(name)) fail($sformatf("parameter %s is missing", name));
    return table_value[name];
  endfunction

  function automatic bit numeric(string text);
    bit digit = 0;
    for (int index = 0; index < text.len(); index++) begin
      byte character = text[index];
      if (character >= "0" && character <= "9") digit = 1;
      else if (!(character inside {"+", "-", ".", "e", "E"})) return 0;
    end
    return digit;
  endfunction

  // One "name value" pair a line, # starts a comment line.
  function automatic void load(string path);
    int    handle, line_number, fields;
    string line, name, text, rest;
    real   number;

    handle = $fopen(path, "r");
    if (handle == 0) fail($sformatf("cannot open parameter file %s", path));
    table_value.delete();
    line_number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      line_number++;
      name = "";
      text = "";
      rest = "";
      // $sscanf gives -1 under Verilator when the line ends early, so fields
      // are counted from what was read.
      void'($sscanf(line, "%s %s %s", name, text, rest));
      fields = (name.len() > 0) + (text.len() > 0) + (rest.len() > 0);
      if (fields == 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) fail($sformatf("%s line %0d: expected a name and one value", path, line_number));
      if (!numeric(text) || $sscanf(text, "%f", number) != 1)
        fail($sformatf("%s line %0d: %s is not a number", path, line_number, text));
      if (table_value.exists(name)) fail($sformatf("%s line %0d: %s is given twice", path, line_number, name));
      table_value[name] = number;
    end
    $fclose(handle);

    vdd        = value_of("vdd");
    vmid       = value_of("vmid");
    divide     = value_of("divide");
    points     = int'(value_of("points"));
    pfd_reset  = value_of("pfd_reset");
    r1         = value_of("r1");
    c1         = value_of("c1");
    c2         = value_of("c2");
    leak_vctrl = value_of("leak_vctrl");
    leak_vcref = value_of("leak_vcref");
    bias_pole  = value_of("bias_pole");
    bias_start = value_of("bias_start");
    ring_start = value_of("ring_start");
    preset_tau = value_of("preset_tau");
    if (table_value.exists("wake_error") != table_value.exists("wake_hold"))
      fail("wake_error and wake_hold are given together or not at all");
    wake_error = table_value.exists("wake_error") ? table_value["wake_error"] : 0;
    wake_hold  = table_value.exists("wake_hold") ? table_value["wake_hold"] : 0;

    if (points < 2 || points > MAX_POINTS) fail($sformatf("points = %0d, needs 2 to %0d", points, MAX_POINTS));
    for (int k = 0; k < points; k++) begin
      vctrl_point[k] = value_of($sformatf("vctrl_%0d", k));
      if (k > 0 && vctrl_point[k] <= vctrl_point[k - 1]) fail("control points are not ascending");
      for (int b = 0; b < BANDS; b++) begin
        freq_point[b][k] = value_of($sformatf("freq_%0d_%0d", b, k));
        if (freq_point[b][k] < 0) fail($sformatf("freq_%0d_%0d is negative", b, k));
      end
    end
    for (int b = 0; b < BANDS; b++) begin
      icp_up[b] = value_of($sformatf("icp_up_%0d", b));
      icp_dn[b] = value_of($sformatf("icp_dn_%0d", b));
    end
    if (r1 <= 0 || c1 <= 0 || c2 <= 0 || preset_tau <= 0 || bias_pole <= 0 || pfd_reset <= 0)
      fail("r1, c1, c2, preset_tau, bias_pole and pfd_reset must be positive");
    loaded = 1;
  endfunction

  // Linear between points, extrapolated from the end segments, never below 0.
  function automatic real frequency(int band, real vctrl);
    int  k;
    real slope, result;
    k = 0;
    while (k < points - 2 && vctrl > vctrl_point[k + 1]) k++;
    slope  = (freq_point[band][k + 1] - freq_point[band][k]) / (vctrl_point[k + 1] - vctrl_point[k]);
    result = freq_point[band][k] + slope * (vctrl - vctrl_point[k]);
    return (result > 0) ? result : 0;
  endfunction

  // ===========================================================================
  // Assertions
  // ===========================================================================

  int  violations = 0;
  bit  fatal_assertions = 1;

  function automatic void violation(string message);
    violations++;
    $display("assertion: %s at %0.3f us", message, $realtime / 1e9);
    if (fatal_assertions) $fatal(1, "assertion failed");
  endfunction

  // whole femtoseconds of a time in seconds, for delays
  function automatic longint in_fs(real seconds);
    return longint'(seconds * SECOND);
  endfunction

  function automatic real now_s();
    return $realtime / SECOND;
  endfunction

  // ===========================================================================
  // Loop filter: R1 from vctrl to vcref, C1 and C2 to vdd
  // ===========================================================================

  // With constant currents the total charge ramps and the voltage across R1
  // settles exponentially with tau = R1 C1 C2 / (C1 + C2), so every interval
  // between events is solved exactly. A closed preset holds vcref on vmid
  // through its own time constant, and vctrl follows through R1 and C2.
  class loop_filter;
    real time0, vctrl0, vcref0;
    real into_vctrl, into_vcref;
    bit  preset_closed;

    function new();
      time0 = 0;
      vctrl0 = 0;
      vcref0 = 0;
      into_vctrl = 0;
      into_vcref = 0;
      preset_closed = 0;
    endfunction

    function void start(real vctrl, real vcref);
      time0         = now_s();
      vctrl0        = vctrl;
      vcref0        = vcref;
      into_vctrl    = 0;
      into_vcref    = 0;
      preset_closed = 0;
    endfunction

    function void evaluate(real t, output real vctrl, output real vcref);
      real dt, tau, charge, across, settled;
      dt = t - time0;
      if (preset_closed) begin
        vcref   = vmid + (vcref0 - vmid) * $exp(-dt / preset_tau);
        settled = into_vctrl * r1;
        across  = settled + (vctrl0 - vcref0 - settled) * $exp(-dt / (r1 * c2));
        vctrl   = vcref + across;
      end else begin
        tau     = r1 * c1 * c2 / (c1 + c2);
        charge  = c1 * vcref0 + c2 * vctrl0 + (into_vctrl + into_vcref) * dt;
        settled = tau * (into_vctrl / c2 - into_vcref / c1);
        across  = settled + (vctrl0 - vcref0 - settled) * $exp(-dt / tau);
        vctrl   = (charge + c1 * across) / (c1 + c2);
        vcref   = (charge - c2 * across) / (c1 + c2);
      end
      if (vctrl < 0) vctrl = 0;
      if (vctrl > vdd) vctrl = vdd;
      if (vcref < 0) vcref = 0;
      if (vcref > vdd) vcref = vdd;
    endfunction

    function real vctrl_now();
      real vctrl, vcref;
      evaluate(now_s(), vctrl, vcref);
      return vctrl;
    endfunction

    function real vcref_now();
      real vctrl, vcref;
      evaluate(now_s(), vctrl, vcref);
      return vcref;
    endfunction

    // new currents or preset from now on
    function void drive(real current_vctrl, real current_vcref, bit closed);
      real vctrl, vcref, t;
      t = now_s();
      evaluate(t, vctrl, vcref);
      time0         = t;
      vctrl0        = vctrl;
      vcref0        = vcref;
      into_vctrl    = current_vctrl;
      into_vcref    = current_vcref;
      preset_closed = closed;
    endfunction
  endclass

  loop_filter filter = new();

  // ===========================================================================
  // Test hooks
  // ===========================================================================

  // ring_scale multiplies every band's frequency, ring_delay adds to the
  // ring's start, and steps_mode starts bias and ring as the settling run does.
  real ring_scale = 1.0;
  real ring_delay = 0.0;
  bit  steps_mode = 0;

endpackage
