// -----------------------------------------------------------------------------
// torpor_logic_tb.sv    self-checking testbench of torpor_ctrl on the models
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_logic_tb;

  import torpor_model_pkg::*;
  import torpor_ctrl_pkg::*;

  // ===========================================================================
  // System under test
  // ===========================================================================

  `include "torpor_system_harness.svh"

  // Lock never rises with the reference stopped, nor in standby once standby
  // has passed the logic's two-flop synchroniser.
  int false_locks = 0;
  always @(posedge lock)
    if (system.standby_edges > 2 || system.ctrl.state == STATE_STANDBY || reference.stopped) begin
      false_locks++;
      $display("note: lock rose in standby or with the reference stopped at %0.3f us", $realtime / 1e9);
    end

  // ===========================================================================
  // Results
  // ===========================================================================

  string case_name;
  int    case_misses;

  task automatic check(bit condition, string what);
    if (!condition) begin
      case_misses++;
      $display("miss %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(string name);
    case_name   = name;
    case_misses = 0;
    violations  = 0;
  endtask

  task automatic end_case(bit allow_violations = 0);
    if (!allow_violations) check(violations == 0, $sformatf("%0d model assertions fired", violations));
    $display("result %s %s", case_name, (case_misses == 0) ? "pass" : "fail");
  endtask

  // ===========================================================================
  // Stimulus helpers
  // ===========================================================================

  function automatic real target_frequency();
    return divide / reference.period_s;
  endfunction

  task automatic wait_us(real microseconds);
    #(in_fs(microseconds * 1e-6));
  endtask

  task automatic power_on_reset(real hertz, bit standby_level = 1'b0);
    rst_n    = 1'b0;
    standby  = standby_level;
    reg_we   = 1'b0;
    reg_addr = '0;
    ring_scale = 1.0;
    ring_delay = 0.0;
    reference.restart();
    reference.set_frequency(hertz);
    // the reset opens the loop before the filter is emptied
    #1;
    system.core.power_up(vdd, vdd);
    repeat (4) @(posedge ref_clk);
    searches = 0;
    false_locks = 0;
    @(negedge ref_clk) rst_n = 1'b1;
  endtask

  // lock, cal_fail or the time limit, whichever comes first; returns microseconds
  task automatic wait_outcome(real limit_us, output real elapsed_us);
    real started;
    started = now_s();
    forever begin
      @(posedge ref_clk);
      elapsed_us = (now_s() - started) * 1e6;
      if (lock || cal_fail || elapsed_us > limit_us) return;
    end
  endtask

  task automatic write_register(logic [3:0] address, logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  task automatic enter_standby(real microseconds);
    @(negedge ref_clk) standby = 1'b1;
    wait_us(microseconds);
    @(negedge ref_clk) standby = 1'b0;
  endtask

  function automatic real distance(real a, real b);
    return (a > b) ? a - b : b - a;
  endfunction

  // Band the search should keep: the one whose count at vmid is nearest 256
  function automatic int nearest_band(real target);
    int  best;
    real error, best_error;
    best = 0;
    best_error = 1e30;
    for (int b = 0; b < BANDS; b++) begin
      error = frequency(b, vmid) - target;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  // some band reaches the target inside the table's control window
  function automatic bit band_holds(real target);
    for (int b = 0; b < BANDS; b++)
      for (int k = 0; k + 1 < points; k++) begin
        real low, high;
        low  = freq_point[b][k] < freq_point[b][k + 1] ? freq_point[b][k] : freq_point[b][k + 1];
        high = freq_point[b][k] < freq_point[b][k + 1] ? freq_point[b][k + 1] : freq_point[b][k];
        if (target >= low && target <= high) return 1;
      end
    return 0;
  endfunction

  // the band reaches the target with vctrl from inset to vdd - inset: the
  // pump's compliance window by default, the lock window at vmid - 0.225
  function automatic bit band_reaches(int b, real target, real inset = 0.25);
    real low, high;
    low  = frequency(b, vdd - inset);
    high = frequency(b, inset);
    return target >= low && target <= high;
  endfunction

  // Count window of the search step, or a timeout in microseconds
  task automatic wait_search_window(int step, real limit_us, output bit found);
    real started;
    started = now_s();
    found = 0;
    while (!found && (now_s() - started) * 1e6 < limit_us) begin
      @(posedge ref_clk);
      found = system.ctrl.state == STATE_SEARCH && system.ctrl.search_step == 2'(step) && system.ctrl.measure == 2;
    end
  endtask

  // ===========================================================================
  // Cases
  // ===========================================================================

  task automatic case_cold_start(real hertz);
    real elapsed_us;
    int  expected;
    begin_case($sformatf("cold_start_%0dmhz", int'(hertz / 1e6)));
    power_on_reset(hertz);
    wait_outcome(40, elapsed_us);
    expected = nearest_band(target_frequency());
    check(lock, $sformatf("no lock within 40 us at %0.1f MHz", hertz / 1e6));
    check(!cal_fail, "cal_fail set");
    check(elapsed_us <= 20, $sformatf("lock after %0.2f us, over 20 us", elapsed_us));
    check(system.ctrl.band == expected, $sformatf("band %0d kept, %0d is nearest", system.ctrl.band, expected));
    check(searches == 1, $sformatf("%0d searches", searches));
    wait_us(5);
    check(lock, "lock lost within 5 us");
    $display("figure %s_us = %0.3f", case_name, elapsed_us);
    end_case();
  endtask

  task automatic case_sweep(string corner);
    real hertz, elapsed_us, target, worst_us;
    int  expected, kept, steps;
    begin_case({"sweep_", corner});
    worst_us = 0;
    steps = 0;
    for (int step = 200; step <= 300; step++) begin
      hertz  = step * 1e5;
      target = divide * hertz;
      power_on_reset(hertz);
      wait_outcome(40, elapsed_us);
      kept = system.ctrl.band;
      expected = nearest_band(target);
      steps++;
      if (band_holds(target)) begin
        check(!cal_fail, $sformatf("cal_fail at %0.1f MHz, band %0d holds %0.1f MHz", hertz / 1e6, expected, target / 1e6));
        check(lock, $sformatf("no lock within 40 us at %0.1f MHz", hertz / 1e6));
        // neighbours within one count of a tie may go either way
        check(kept == expected || distance(frequency(kept, vmid), target) <= distance(frequency(expected, vmid), target) + target / 128,
              $sformatf("band %0d kept at %0.1f MHz, %0d is nearest", kept, hertz / 1e6, expected));
        if (lock && elapsed_us > worst_us) worst_us = elapsed_us;
      end else begin
        check(cal_fail, $sformatf("no cal_fail at %0.1f MHz, which no band holds", hertz / 1e6));
      end
    end
    $display("figure %s_points = %0d", case_name, steps);
    $display("figure %s_worst_lock_us = %0.3f", case_name, worst_us);
    end_case();
  endtask

  task automatic case_outside(string name, real hertz);
    real elapsed_us;
    bit  closed, left;
    int  searches_before;
    begin_case(name);
    power_on_reset(hertz);
    closed = 0;
    fork
      forever begin
        @(posedge ref_clk);
        if (!system.ctrl.pfd_rst || system.ctrl.div_rstb || lock) closed = 1;
      end
    join_none
    wait_outcome(40, elapsed_us);
    check(cal_fail, $sformatf("no cal_fail at %0.2f MHz", hertz / 1e6));
    check(!lock, "lock with no band in reach");
    repeat (400) @(posedge ref_clk);
    check(system.ctrl.state == STATE_FAILED, $sformatf("state %0d, not failed", system.ctrl.state));

    // auto-recalibration searches again after the hold-off, and fails again
    searches_before = searches;
    left = 0;
    repeat (HOLDOFF_CYCLES) begin
      @(posedge ref_clk);
      if (system.ctrl.state != STATE_FAILED) begin
        left = 1;
        break;
      end
    end
    check(left, "still failed after the hold-off");
    #1;
    check(!cal_fail, "cal_fail still set after leaving failed");
    wait_outcome(40, elapsed_us);
    check(cal_fail && searches == searches_before + 1,
          $sformatf("cal_fail %0d after %0d more searches, expected the second search to fail", cal_fail, searches - searches_before));
    disable fork;
    check(!closed, "loop closed with no band in reach");
    end_case();
  endtask

  task automatic case_dead_ring(real hertz);
    real elapsed_us;
    begin_case("dead_ring");
    power_on_reset(hertz);
    wait_outcome(40, elapsed_us);
    check(cal_fail, "no cal_fail within 40 us with a dead ring");
    check(!lock, "lock with a dead ring");
    check(system.ctrl.last_count == 0, $sformatf("last count %0d, not 0", system.ctrl.last_count));
    $display("figure dead_ring_fail_us = %0.3f", elapsed_us);
    end_case();
  endtask

  task automatic case_reference_stop(real hertz);
    real elapsed_us, stopped_at, fell_at;
    logic [7:0] status;
    begin_case("reference_stop");
    power_on_reset(hertz);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before the reference stops");
    wait_us(2);
    @(posedge ref_clk);
    #(in_fs(reference.period_s * 0.25));
    stopped_at = reference.last_edge;
    reference.stop();
    fell_at = -1;
    fork
      begin
        wait (!lock);
        fell_at = now_s();
      end
      wait_us(10);
    join_any
    disable fork;
    check(fell_at >= 0, "lock still asserted 10 us after the reference stopped");
    if (fell_at >= 0) begin
      check(fell_at - stopped_at <= 4 * reference.period_s,
            $sformatf("lock fell %0.1f ns after the last edge, over four periods", (fell_at - stopped_at) * 1e9));
      $display("figure reference_stop_lock_fall_ns = %0.2f", (fell_at - stopped_at) * 1e9);
    end
    wait_us(10 - (now_s() - stopped_at) * 1e6);
    check(!lock, "lock asserted with the reference stopped");
    check(system.ctrl.pfd_rst, "PFD not held with the reference stopped");
    reference.restart();
    wait_outcome(20, elapsed_us);
    check(lock, "no relock within 20 us of the reference's return");
    $display("figure reference_stop_relock_us = %0.3f", elapsed_us);
    read_register(ADDR_STATUS, status);
    check(status[STATUS_REF_LOST], "reference-lost status bit not set");
    write_register(ADDR_STATUS, 8'h04);
    read_register(ADDR_STATUS, status);
    check(!status[STATUS_REF_LOST], "reference-lost status bit not cleared by writing 1");
    check(false_locks == 0, "lock rose with the reference stopped");
    // dn is left on until the watchdog holds the PFD, which takes vctrl out of
    // compliance for a while, so the model's compliance assertion is counted
    // here and not failed
    $display("figure reference_stop_assertions = %0d", violations);
    end_case(1);
  endtask

  // Ring offset at wake, swept over one div4 period of start phase
  task automatic case_wake_offset(real offset_pct, bit expect_search);
    real elapsed_us, period;
    int  misses;
    string sign;
    sign = (offset_pct < 0) ? "minus_" : "plus_";
    begin_case({"wake_offset_", sign, $sformatf("%0d", int'((offset_pct < 0 ? -offset_pct : offset_pct) * 100))});
    misses = 0;
    for (int phase = 0; phase < 20; phase++) begin
      int searches_before;
      power_on_reset(20e6);
      wait_outcome(40, elapsed_us);
      check(lock, "no lock before standby");
      wait_us(1);
      period = 4 / target_frequency();
      @(negedge ref_clk) standby = 1'b1;
      wait_us(1);
      ring_scale = 1 + offset_pct / 100;
      ring_delay = period * phase / 20.0;
      searches_before = searches;
      @(negedge ref_clk) standby = 1'b0;
      wait (system.ctrl.state != STATE_STANDBY);
      wait (system.ctrl.state != STATE_WAKE);
      if ((searches != searches_before || system.ctrl.state == STATE_PRESET) != expect_search) begin
        misses++;
        check(0, $sformatf("phase %0d/20: wake count %0d, search %s", phase, system.ctrl.last_count,
                           expect_search ? "not started" : "started"));
      end
    end
    $display("figure %s_misses = %0d", case_name, misses);
    end_case();
  endtask

  // Standby and wake cycles at random points of the sequence, fixed seed
  // Standby and wake cycles at random points of the sequence, fixed seed.
  // With anywhere set, standby also changes at random points of the reference
  // period instead of its falling edge.
  task automatic case_standby_cycles(string name, int cycles, bit anywhere);
    real elapsed_us, run_us, sleep_us, rise_at, fall_at;
    int  seed, hangs, wrong_locks;
    begin_case(name);
    seed = 20261;
    hangs = 0;
    wrong_locks = 0;
    power_on_reset(25e6);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before the cycles");
    for (int cycle = 0; cycle < cycles; cycle++) begin
      sleep_us = 0.2 + ($urandom(seed) % 1000) / 1000.0 * 3.0;
      seed = $urandom(seed);
      run_us = ($urandom(seed) % 1000) / 1000.0 * 12.0;
      seed = $urandom(seed);
      if (anywhere) begin
        rise_at = 0.05 + ($urandom(seed) % 1000) / 1000.0 * 0.9;
        seed = $urandom(seed);
        fall_at = 0.05 + ($urandom(seed) % 1000) / 1000.0 * 0.9;
        seed = $urandom(seed);
        @(posedge ref_clk);
        #(in_fs(reference.period_s * rise_at)) standby = 1'b1;
        wait_us(sleep_us);
        @(posedge ref_clk);
        #(in_fs(reference.period_s * fall_at)) standby = 1'b0;
      end else begin
        enter_standby(sleep_us);
      end
      // every third cycle waits for lock, the others cut in anywhere
      if (cycle % 3 == 0) begin
        wait_outcome(30, elapsed_us);
        if (!lock) begin
          hangs++;
          check(0, $sformatf("cycle %0d: no lock within 30 us of the wake, state %0d", cycle, system.ctrl.state));
        end else if (system.core.vco.frequency_now > 0) begin
          real error;
          error = system.core.vco.frequency_now / target_frequency() - 1;
          if (error * error > 0.01 * 0.01) begin
            wrong_locks++;
            check(0, $sformatf("cycle %0d: lock with the ring %0.2f %% off", cycle, error * 100));
          end
        end
      end else begin
        wait_us(run_us);
      end
    end
    wait_outcome(30, elapsed_us);
    check(lock, "no lock after the last cycle");
    check(false_locks == 0, $sformatf("lock rose in standby %0d times", false_locks));
    $display("figure %s_hangs = %0d", case_name, hangs);
    $display("figure %s_wrong_locks = %0d", case_name, wrong_locks);
    end_case();
  endtask

  task automatic case_standby_mid_search();
    real elapsed_us;
    begin_case("standby_mid_search");
    power_on_reset(25e6);
    wait (system.ctrl.state == STATE_SEARCH && system.ctrl.search_step == 1);
    @(negedge ref_clk) standby = 1'b1;
    // two edges through the synchroniser, the third enters standby
    repeat (3) @(posedge ref_clk);
    #1;
    check(system.ctrl.state == STATE_STANDBY, "not in standby");
    check(!system.ctrl.vco_en && !system.ctrl.pump_en && system.ctrl.hold && system.ctrl.pfd_rst && !system.ctrl.div_rstb,
          "core not in its standby state");
    check(!system.ctrl.window, "count window left open");
    wait_us(2);
    @(negedge ref_clk) standby = 1'b0;
    wait_outcome(40, elapsed_us);
    check(lock, "no lock after waking from a search");
    check(!cal_fail, "cal_fail after waking from a search");
    check(searches == 2, $sformatf("%0d searches, expected a fresh one after the wake", searches));
    check(system.ctrl.band == nearest_band(target_frequency()), "wrong band after the second search");
    end_case();
  endtask

  task automatic case_standby_mid_wake_check();
    real elapsed_us;
    begin_case("standby_mid_wake_check");
    power_on_reset(25e6);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before standby");
    enter_standby(1);
    wait (system.ctrl.measure == 2);
    @(negedge ref_clk) standby = 1'b1;
    // two edges through the synchroniser, the third enters standby
    repeat (3) @(posedge ref_clk);
    #1;
    check(system.ctrl.state == STATE_STANDBY, "not in standby");
    check(!system.ctrl.window, "count window left open");
    wait_us(1);
    @(negedge ref_clk) standby = 1'b0;
    wait_outcome(20, elapsed_us);
    check(lock, "no lock after the second wake");
    check(searches == 1, $sformatf("%0d searches, the wake check should pass", searches));
    $display("figure standby_mid_wake_check_relock_us = %0.3f", elapsed_us);
    end_case();
  endtask

  // The ring stops below a control voltage that the lock point lies beyond.
  task automatic case_dead_beyond(real hertz);
    real elapsed_us;
    int  presets;
    begin_case("dead_beyond");
    power_on_reset(hertz);
    presets = 0;
    fork
      forever begin
        @(posedge system.ctrl.preset);
        presets++;
      end
    join_none
    wait_us(60);
    disable fork;
    check(searches >= 2, $sformatf("%0d searches in 60 us, no search after the ring died", searches));
    check(presets >= 2, $sformatf("preset closed %0d times, never again after the ring died", presets));
    check(false_locks == 0 && !lock, "lock with a dead ring");
    $display("figure dead_beyond_searches = %0d", searches);
    // compliance is lost by the dead ring itself, which is the case
    end_case(1);
  endtask

  // First PFD comparison after a wake, over one div4 period of ring phase, at
  // each end of the reference range and in the middle
  task automatic case_release_phase();
    real elapsed_us, worst, period, pulse;
    begin_case("release_phase");
    for (int index = 0; index < 3; index++) begin
      real hertz;
      hertz = 20e6 + index * 5e6;
      worst = 0;
      power_on_reset(hertz);
      wait_outcome(40, elapsed_us);
      check(lock, $sformatf("no lock at %0.0f MHz before the sweep", hertz / 1e6));
      period = 4 / target_frequency();
      for (int phase = 0; phase < 20; phase++) begin
        @(negedge ref_clk) standby = 1'b1;
        wait_us(0.5);
        ring_delay = period * phase / 20.0;
        @(negedge ref_clk) standby = 1'b0;
        @(negedge system.core.pfd.rst);
        #1;
        wait (system.core.pfd.first_done);
        pulse = system.core.pfd.first_pulse;
        if (pulse > worst) worst = pulse;
        check(pulse < 5e-9, $sformatf("%0.0f MHz, phase %0d/20: first PFD pulse %0.2f ns", hertz / 1e6, phase, pulse * 1e9));
        wait_outcome(20, elapsed_us);
        check(lock, $sformatf("%0.0f MHz, phase %0d/20: no relock", hertz / 1e6, phase));
      end
      $display("figure release_phase_%0dmhz_worst_ns = %0.3f", int'(hertz / 1e6), worst * 1e9);
    end
    end_case();
  endtask

  // Auto-recalibration off, reference moved while locked
  task automatic case_reference_jumps(real hertz);
    real percent [4] = '{3, -3, 10, -10};
    foreach (percent[index]) begin
      real   elapsed_us, error, jumped, last_lock;
      int    kept, searches_before;
      bit    reachable;
      string sign;
      logic [7:0] status;
      sign = (percent[index] < 0) ? "minus_" : "plus_";
      begin_case($sformatf("jump_%0dmhz_%s%0d", int'(hertz / 1e6), sign, int'((percent[index] < 0) ? -percent[index] : percent[index])));
      power_on_reset(hertz);
      wait_outcome(40, elapsed_us);
      check(lock, "no lock before the jump");
      write_register(ADDR_CONTROL, 8'h01);
      wait_us(2);
      kept = system.ctrl.band;
      searches_before = searches;
      reference.set_frequency(hertz * (1 + percent[index] / 100));
      jumped = now_s();
      reachable = band_reaches(kept, target_frequency());
      last_lock = -1;
      fork
        forever begin
          @(posedge lock);
          last_lock = now_s();
        end
      join_none
      wait_us(40);
      disable fork;
      read_register(ADDR_STATUS, status);
      check(searches == searches_before, "band search with auto-recalibration off");
      if (reachable) begin
        check(lock && status[STATUS_LOCK], $sformatf("no lock 40 us after the jump, band %0d holds %0.1f MHz", kept, target_frequency() / 1e6));
        error = system.core.vco.frequency_now / target_frequency() - 1;
        check(error * error < 0.005 * 0.005, $sformatf("lock with the ring %0.2f %% off", error * 100));
        wait_us(5);
        check(lock, "lock lost within 5 us");
      end else begin
        check(!lock && !status[STATUS_LOCK] && status[7:4] inside {STATE_RELEASE, STATE_ACQUIRE},
              $sformatf("status %02x, band %0d cannot reach %0.1f MHz", status, kept, target_frequency() / 1e6));
      end
      if (last_lock >= 0) $display("figure %s_lock_us = %0.3f", case_name, (last_lock - jumped) * 1e6);
      end_case();
    end
  endtask

  // Reference stopped inside the count window of each search step
  task automatic case_search_stops(real hertz);
    real stop_us [2] = '{0.2, 1.0};
    foreach (stop_us[index])
      for (int step = 0; step < 4; step++) begin
        real elapsed_us;
        bit  found;
        begin_case($sformatf("search_stop_%0dmhz_step%0d_%0dns", int'(hertz / 1e6), step, int'(stop_us[index] * 1000)));
        power_on_reset(hertz);
        wait_search_window(step, 40, found);
        check(found, $sformatf("search step %0d not reached", step));
        if (found) begin
          repeat (8) @(posedge ref_clk);
          #(in_fs(reference.period_s * 0.25));
          reference.stop();
          wait_us(stop_us[index]);
          reference.restart();
        end
        wait_outcome(60, elapsed_us);
        check(lock, "no lock after the search");
        check(!cal_fail, "cal_fail set");
        check(system.ctrl.band == nearest_band(target_frequency()),
              $sformatf("band %0d kept, %0d is nearest", system.ctrl.band, nearest_band(target_frequency())));
        check(searches == 1, $sformatf("%0d searches", searches));
        wait_us(5);
        check(lock, "lock lost within 5 us");
        end_case();
      end
  endtask

  // Recalibration written in the cycle standby rises, or during standby
  task automatic case_recal_standby(string name, bit same_cycle);
    real elapsed_us;
    int  searches_before;
    begin_case(name);
    power_on_reset(25e6);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before standby");
    wait_us(1);
    searches_before = searches;
    @(negedge ref_clk);
    standby = 1'b1;
    if (same_cycle) begin
      reg_addr  = ADDR_CONTROL;
      reg_wdata = 8'h0d;
      reg_we    = 1'b1;
      @(negedge ref_clk) reg_we = 1'b0;
    end
    wait_us(1);
    if (!same_cycle) write_register(ADDR_CONTROL, 8'h0d);
    wait_us(1);
    @(negedge ref_clk) standby = 1'b0;
    wait_outcome(40, elapsed_us);
    check(searches == searches_before + 1, $sformatf("%0d band searches after the wake, expected one", searches - searches_before));
    check(lock && !cal_fail, "no lock after the wake");
    check(system.ctrl.band == nearest_band(target_frequency()), "wrong band after the search");
    end_case();
  endtask

  // The sequencer's clock stops in standby once the kick is over, and opens
  // for a register write or a new read address, for the wake and for disable.
  int gated_edges = 0;
  always @(posedge system.ctrl.seq_clk) gated_edges++;

  task automatic case_standby_clock_gate();
    real         elapsed_us;
    int          edges, searches_before;
    logic [7:0]  data;
    begin_case("standby_clock_gate");
    power_on_reset(25e6);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before standby");
    wait_us(1);

    // Stopped: two synchroniser edges, the edge into standby and four quiet
    // edges, then none.
    searches_before = searches;
    @(negedge ref_clk) standby = 1'b1;
    edges = gated_edges;
    repeat (20) @(posedge ref_clk);
    check(gated_edges - edges <= 8, $sformatf("%0d sequencer edges in the first 20 of standby", gated_edges - edges));
    edges = gated_edges;
    wait_us(5);
    check(gated_edges == edges, $sformatf("%0d sequencer edges in 5 us of standby", gated_edges - edges));
    check(system.ctrl.state == STATE_STANDBY && !system.ctrl.kick, "clock stopped outside standby or with kick high");
    $display("figure standby_clock_gate_edges_5us = %0d", gated_edges - edges);

    // A new read address opens it for one edge, a write for its own edge and the next
    read_register(ADDR_STATUS, data);
    check(data[7:4] == 4'(STATE_STANDBY), $sformatf("status reads state %0d in standby", data[7:4]));
    check(gated_edges - edges <= 1, $sformatf("%0d sequencer edges for one read", gated_edges - edges));
    edges = gated_edges;
    write_register(ADDR_OVERRIDE, 8'h03);
    repeat (4) @(posedge ref_clk);
    check(gated_edges - edges == 2, $sformatf("%0d sequencer edges for one write", gated_edges - edges));
    check(system.ctrl.state == STATE_STANDBY, "a write in standby left standby");

    // The wake opens it: the wake check keeps the band, and lock returns
    @(negedge ref_clk) standby = 1'b0;
    wait_outcome(20, elapsed_us);
    check(lock, "no lock after the wake");
    check(searches == searches_before, "a band search after the wake");

    // Standby in the kick after a second wake: the clock runs until the kick ends
    enter_standby(2);
    wait (system.ctrl.kick);
    @(negedge ref_clk) standby = 1'b1;
    wait (!system.ctrl.kick);
    repeat (10) @(posedge ref_clk);
    edges = gated_edges;
    wait_us(2);
    check(gated_edges == edges, "sequencer clock still running after the kick in standby");
    check(!system.ctrl.kick, "kick left high in standby");

    // Disable in standby opens it, and the block turns off
    write_register(ADDR_CONTROL, 8'h08);
    repeat (4) @(posedge ref_clk);
    check(system.ctrl.state == STATE_OFF && !system.ctrl.bias_en, "disable in standby did not turn the block off");
    @(negedge ref_clk) standby = 1'b0;
    write_register(ADDR_CONTROL, 8'h09);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock after enable");
    end_case();
  endtask

  // ---------------------------------------------------------------------------
  // Register read-back in gated standby
  // ---------------------------------------------------------------------------

  task automatic write_and_read(string where, logic [3:0] address, logic [7:0] data, logic [7:0] expected);
    logic [7:0] value;
    write_register(address, data);
    read_register(address, value);
    check(value == expected, $sformatf("%s: address %0d reads %02x after a write of %02x, not %02x", where, address,
                                       value, data, expected));
  endtask

  // Every writable register, written and read with its address held. The
  // override address must already be on reg_addr, so that the first write
  // is the only event at the gate.
  task automatic readback_pairs(string where, logic [3:0] state_code, bit lock_level);
    logic [7:0] value, status;
    status = {state_code, 1'b0, 1'b1, 1'b0, lock_level};

    write_and_read(where, ADDR_OVERRIDE, 8'h06, 8'h06);
    write_and_read(where, ADDR_OVERRIDE, 8'h03, 8'h03);
    write_and_read(where, ADDR_OVERRIDE, 8'h09, 8'h03);
    write_and_read(where, ADDR_OVERRIDE, 8'h07, 8'h07);
    write_and_read(where, ADDR_OVERRIDE, 8'h00, 8'h00);

    read_register(ADDR_CONTROL, value);
    check(value == 8'h09, $sformatf("%s: control reads %02x, not 09", where, value));
    write_and_read(where, ADDR_CONTROL, 8'h0b, 8'h0b);
    write_and_read(where, ADDR_CONTROL, 8'h03, 8'h03);
    write_and_read(where, ADDR_CONTROL, 8'h01, 8'h01);
    write_and_read(where, ADDR_CONTROL, 8'h09, 8'h09);

    // reference lost clears on a write of 1 only
    read_register(ADDR_STATUS, value);
    check(value == status, $sformatf("%s: status reads %02x, not %02x", where, value, status));
    write_and_read(where, ADDR_STATUS, 8'h00, status);
    write_and_read(where, ADDR_STATUS, 8'h04, status & ~8'h04);
  endtask

  // Sets the reference-lost bit with a short stop of the reference, then
  // relocks. As in reference_stop, dn is left on until the watchdog holds the
  // PFD and vctrl leaves the pump's compliance, so the model assertions of
  // the stop are counted apart.
  int stop_violations;

  task automatic lose_reference(output bit locked);
    real elapsed_us;
    int  previous;
    previous = violations;
    @(posedge ref_clk);
    #(in_fs(reference.period_s * 0.25));
    reference.stop();
    wait_us(0.2);
    reference.restart();
    wait_outcome(20, elapsed_us);
    locked = lock;
    check(locked, "no relock after a stop of 0.2 us of the reference");
    stop_violations += violations - previous;
  endtask

  // The gate shuts at a fixed rising edge of the reference after standby
  // rises. The first write lands from one edge before that to five after it.
  task automatic case_standby_readback();
    real elapsed_us;
    int  shut_edge, edge_number, edges, searches_before;
    bit  locked;
    begin_case("standby_readback");
    stop_violations = 0;
    power_on_reset(25e6);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before the sequence");
    wait_us(1);

    // the same sequence while locked
    lose_reference(locked);
    @(negedge ref_clk) reg_addr = ADDR_OVERRIDE;
    repeat (4) @(posedge ref_clk);
    readback_pairs("locked", 4'(STATE_LOCKED), 1'b1);

    // edge at which the gate shuts, from a standby with no register access
    @(negedge ref_clk);
    reg_addr = ADDR_OVERRIDE;
    standby  = 1'b1;
    shut_edge = 0;
    for (edge_number = 1; edge_number <= 40 && shut_edge == 0; edge_number++) begin
      edges = gated_edges;
      @(posedge ref_clk);
      #1;
      if (gated_edges == edges) shut_edge = edge_number;
    end
    check(shut_edge != 0, "the clock gate did not shut in 40 edges of standby");
    @(negedge ref_clk) standby = 1'b0;
    wait_outcome(20, elapsed_us);
    check(lock, "no lock after the first wake");
    $display("figure standby_readback_shut_edge = %0d", shut_edge);

    if (shut_edge != 0)
      for (int offset = -1; offset <= 5; offset++) begin
        string where;
        where = $sformatf("standby, first write at edge %0d", shut_edge + offset);
        wait_us(1);
        lose_reference(locked);
        if (!locked) break;
        wait_us(1);
        searches_before = searches;

        @(negedge ref_clk);
        reg_addr = ADDR_OVERRIDE;
        standby  = 1'b1;
        repeat (shut_edge + offset - 1) @(posedge ref_clk);
        readback_pairs(where, 4'(STATE_STANDBY), 1'b0);

        // shut again after the last access, then a wake with no search
        repeat (10) @(posedge ref_clk);
        edges = gated_edges;
        wait_us(1);
        check(gated_edges == edges, $sformatf("%s: gate still open 10 edges after the last access", where));
        check(system.ctrl.state == STATE_STANDBY, $sformatf("%s: state %0d, not standby", where, system.ctrl.state));
        @(negedge ref_clk) standby = 1'b0;
        wait_outcome(20, elapsed_us);
        check(lock && searches == searches_before, $sformatf("%s: lock %0d after the wake, %0d searches", where, lock,
                                                              searches - searches_before));
      end
    check(violations == stop_violations, $sformatf("%0d model assertions fired outside the reference stops",
                                                   violations - stop_violations));
    $display("figure standby_readback_stop_assertions = %0d", stop_violations);
    end_case(1);
  endtask

  // ---------------------------------------------------------------------------
  // Reset and enable with standby held
  // ---------------------------------------------------------------------------

  // Rises of the core's controls while watched
  bit watch_core = 0;
  int core_rises = 0;

  always @(posedge system.ctrl.bias_en or posedge system.ctrl.preset or posedge system.ctrl.vco_en
           or posedge system.ctrl.kick or posedge system.ctrl.pump_en or negedge system.ctrl.presetb)
    if (watch_core) core_rises++;

  // hold rises on the first edge out of reset, the third after rst_n
  task automatic check_core_off(string where, bit held = 1'b1);
    check(core_rises == 0, $sformatf("%s: %0d rises of bias_en, preset, vco_en, kick or pump_en with standby high",
                                     where, core_rises));
    check(!system.ctrl.bias_en && !system.ctrl.preset && system.ctrl.presetb && !system.ctrl.vco_en && !system.ctrl.kick
          && !system.ctrl.pump_en && system.ctrl.hold == held && system.ctrl.pfd_rst && !system.ctrl.div_rstb
          && !system.ctrl.div4_rstb, $sformatf("%s: core not at its standby levels", where));
    check(system.ctrl.state == STATE_OFF, $sformatf("%s: state %0d, not off", where, system.ctrl.state));
  endtask

  // Standby falls at a negative reference edge. The start must come on the
  // third rising edge after it, as a wake does, and run a cold start.
  task automatic check_start(string where);
    real elapsed_us;
    watch_core = 0;
    @(negedge ref_clk) standby = 1'b0;
    repeat (2) @(posedge ref_clk);
    #1;
    check(system.ctrl.state == STATE_OFF && !system.ctrl.bias_en,
          $sformatf("%s: started before the third edge after standby fell", where));
    @(posedge ref_clk);
    #1;
    check(system.ctrl.state == STATE_START && system.ctrl.bias_en && system.ctrl.preset && !system.ctrl.hold
          && !system.ctrl.vco_en, $sformatf("%s: state %0d on the third edge after standby fell, not start", where,
                                           system.ctrl.state));
    searches = 0;
    wait_outcome(40, elapsed_us);
    check(lock && !cal_fail && searches == 1, $sformatf("%s: lock %0d after %0d searches", where, lock, searches));
    check(elapsed_us <= 20, $sformatf("%s: lock %0.2f us after standby fell", where, elapsed_us));
    check(system.ctrl.band == nearest_band(target_frequency()), $sformatf("%s: band %0d kept", where, system.ctrl.band));
  endtask

  // rst_n released with standby high, standby then held from one to 125 edges
  task automatic case_reset_in_standby();
    int held [6] = '{1, 2, 3, 4, 6, 125};
    int edges;
    begin_case("reset_in_standby");
    foreach (held[index]) begin
      string where;
      where = $sformatf("standby held %0d edges after rst_n", held[index]);
      power_on_reset(25e6, 1'b1);
      core_rises = 0;
      watch_core = 1;
      repeat (held[index]) @(posedge ref_clk);
      #1;
      check_core_off(where, held[index] >= 3);
      if (held[index] > 100) begin
        edges = gated_edges;
        wait_us(2);
        check(gated_edges == edges, $sformatf("%s: %0d sequencer edges in 2 us", where, gated_edges - edges));
        check_core_off(where);
      end
      check_start(where);
    end
    check(false_locks == 0, "lock rose with standby high");
    end_case();
  endtask

  // enable written with standby high: after a disable outside standby, and
  // after a disable in standby from lock
  task automatic case_enable_in_standby();
    real elapsed_us;
    int  edges;
    begin_case("enable_in_standby");
    for (int variant = 0; variant < 2; variant++) begin
      string where;
      where = variant == 0 ? "disabled before standby" : "disabled in standby";
      power_on_reset(25e6);
      wait_outcome(40, elapsed_us);
      check(lock, $sformatf("%s: no lock before the disable", where));
      if (variant == 0) begin
        write_register(ADDR_CONTROL, 8'h08);
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk) standby = 1'b1;
      end else begin
        @(negedge ref_clk) standby = 1'b1;
        wait_us(1);
        write_register(ADDR_CONTROL, 8'h08);
      end
      wait_us(1);
      check(system.ctrl.state == STATE_OFF && !system.ctrl.bias_en, $sformatf("%s: not off after the disable", where));

      core_rises = 0;
      watch_core = 1;
      write_register(ADDR_CONTROL, 8'h09);
      repeat (20) @(posedge ref_clk);
      #1;
      check_core_off(where);
      edges = gated_edges;
      wait_us(3);
      check(gated_edges == edges, $sformatf("%s: %0d sequencer edges in 3 us after the enable", where,
                                            gated_edges - edges));
      check_core_off(where);
      check_start(where);
    end
    check(false_locks == 0, "lock rose with standby high");
    end_case();
  endtask

  // cal_fail cleared by a recalibration and by disable
  task automatic case_cal_fail_cleared(real hertz);
    real elapsed_us;
    bit  raised;
    logic [7:0] status;
    begin_case("cal_fail_cleared");
    power_on_reset(hertz);
    wait_outcome(40, elapsed_us);
    check(cal_fail, $sformatf("no cal_fail at %0.2f MHz", hertz / 1e6));

    // a good reference and a recalibration
    reference.set_frequency(25e6);
    write_register(ADDR_CONTROL, 8'h0d);
    wait (system.ctrl.searching);
    raised = cal_fail;
    fork
      forever begin
        @(posedge ref_clk);
        if (cal_fail) raised = 1;
      end
    join_none
    read_register(ADDR_STATUS, status);
    check(!status[STATUS_CAL_FAIL] && status[7:4] == STATE_SEARCH, $sformatf("status reads %02x during the new search", status));
    wait_outcome(40, elapsed_us);
    disable fork;
    check(!raised, "cal_fail set during the new search");
    check(lock && system.ctrl.band == nearest_band(target_frequency()), "no lock on the nearest band after the recalibration");

    // failed again, then disabled
    write_register(ADDR_CONTROL, 8'h0d);
    wait (!lock);
    reference.set_frequency(hertz);
    wait_outcome(60, elapsed_us);
    check(cal_fail, "no cal_fail after the second recalibration");
    write_register(ADDR_CONTROL, 8'h08);
    read_register(ADDR_STATUS, status);
    check(!cal_fail && !status[STATUS_CAL_FAIL], $sformatf("status reads %02x after disable", status));
    reference.set_frequency(25e6);
    write_register(ADDR_CONTROL, 8'h09);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock after enable");
    end_case();
  endtask

  // rst_n changed between reference edges
  task automatic case_reset_async();
    real elapsed_us;
    begin_case("reset_async");
    power_on_reset(25e6);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock before the reset");
    @(posedge ref_clk);
    #(in_fs(reference.period_s * 0.3)) rst_n = 1'b0;
    #1;
    check(!lock && !system.ctrl.bias_en && !system.ctrl.vco_en && !system.ctrl.pump_en && system.ctrl.pfd_rst
          && !system.ctrl.div_rstb && system.ctrl.state == STATE_OFF, "outputs not cleared at once by rst_n");
    wait_us(1);
    searches = 0;
    @(posedge ref_clk);
    #(in_fs(reference.period_s * 0.7)) rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    #1;
    check(system.ctrl.state == STATE_OFF, "sequencer left reset before the second reference edge");
    @(posedge ref_clk);
    #1;
    check(system.ctrl.state == STATE_START, $sformatf("state %0d on the third reference edge, not start", system.ctrl.state));
    wait_outcome(40, elapsed_us);
    check(lock && searches == 1, "no lock after the reset");
    end_case();
  endtask

  task automatic case_registers();
    logic [7:0] data;
    real elapsed_us;
    begin_case("registers");
    power_on_reset(25e6);
    // the reset is released on the second reference edge
    repeat (2) @(posedge ref_clk);
    read_register(ADDR_CONTROL, data);
    check(data == 8'h09, $sformatf("control resets to %02x, not 09", data));
    read_register(ADDR_OVERRIDE, data);
    check(data == 8'h00, $sformatf("band override resets to %02x", data));

    write_register(ADDR_OVERRIDE, 8'd5);
    read_register(ADDR_OVERRIDE, data);
    check(data == 8'd5, $sformatf("band override reads %0d after writing 5", data));
    write_register(ADDR_OVERRIDE, 8'd9);
    read_register(ADDR_OVERRIDE, data);
    check(data == 8'd5, $sformatf("band override reads %0d after writing 9", data));
    write_register(ADDR_OVERRIDE, 8'hff);
    read_register(ADDR_OVERRIDE, data);
    check(data == 8'd5, $sformatf("band override reads %0d after writing 255", data));

    for (int address = 6; address < 16; address++) begin
      write_register(4'(address), 8'hff);
      read_register(4'(address), data);
      check(data == 0, $sformatf("reserved address %0d reads %02x", address, data));
    end
    write_register(ADDR_BAND, 8'h07);
    write_register(ADDR_COUNT_LOW, 8'hff);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock with reserved and read-only writes");
    read_register(ADDR_CONTROL, data);
    check(data == 8'h09, $sformatf("control reads %02x after reserved writes", data));

    read_register(ADDR_STATUS, data);
    check(data[STATUS_LOCK] && data[7:4] == STATE_LOCKED, $sformatf("status reads %02x in lock", data));
    read_register(ADDR_BAND, data);
    check(data == {5'b0, system.ctrl.band}, "band register differs from band");
    begin
      logic [7:0] low, high;
      read_register(ADDR_COUNT_LOW, low);
      read_register(ADDR_COUNT_HIGH, high);
      check({high[1:0], low} == system.ctrl.last_count && high[7:2] == 0, "count registers differ from the last count");
      check({high[1:0], low} > 224 && {high[1:0], low} < 288, $sformatf("last count %0d far from 256", {high[1:0], low}));
    end

    // override to a neighbour of the searched band that still holds the target
    // inside the lock window (vmid +/- 0.225 V), the faster one where it does,
    // with a recalibration: no search, lock on that band
    begin
      int searches_before;
      int forced;
      searches_before = searches;
      forced = nearest_band(target_frequency()) - 1;
      if (forced < 0 || !band_reaches(forced, target_frequency(), vmid - 0.225))
        forced = nearest_band(target_frequency()) + 1;
      check(forced < BANDS && band_reaches(forced, target_frequency(), vmid - 0.225),
            "neither neighbour of the searched band holds the target in the lock window");
      write_register(ADDR_CONTROL, 8'h0b);
      write_register(ADDR_OVERRIDE, 8'(forced));
      write_register(ADDR_CONTROL, 8'h0f);
      repeat (8) @(posedge ref_clk);
      wait_outcome(40, elapsed_us);
      check(forced >= 0 && lock && system.ctrl.band == 3'(forced),
            $sformatf("band %0d, lock %0d under override %0d", system.ctrl.band, lock, forced));
      check(searches == searches_before, "band search under override");
    end
    read_register(ADDR_CONTROL, data);
    check(data == 8'h0b, $sformatf("control reads %02x, recalibrate must clear", data));

    // recalibrate without override: a fresh search
    write_register(ADDR_CONTROL, 8'h09);
    write_register(ADDR_CONTROL, 8'h0d);
    wait (system.ctrl.searching);
    wait_outcome(40, elapsed_us);
    check(lock && system.ctrl.band == nearest_band(target_frequency()), "no lock on the searched band after recalibration");

    // disable, then enable again
    write_register(ADDR_CONTROL, 8'h08);
    repeat (4) @(posedge ref_clk);
    check(!system.ctrl.bias_en && !system.ctrl.vco_en && !lock, "core still on after disable");
    write_register(ADDR_CONTROL, 8'h09);
    wait_outcome(40, elapsed_us);
    check(lock, "no lock after enable");
    end_case();
  endtask

  // ===========================================================================
  // Main
  // ===========================================================================

  initial begin
    string params_path, name, corner;
    real   hertz;

    clear_inputs();
    fatal_assertions = 0;

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is required");
    if (!$value$plusargs("case=%s", name)) $fatal(1, "+case=NAME is required");
    if (!$value$plusargs("fref=%f", hertz)) hertz = 25e6;
    if (!$value$plusargs("corner=%s", corner)) corner = "typical";
    load(params_path);

    case (name)
      "cold_start":             case_cold_start(hertz);
      "sweep":                  case_sweep(corner);
      "outside_low":            case_outside(name, hertz);
      "outside_high":           case_outside(name, hertz);
      "dead_ring":              case_dead_ring(hertz);
      "reference_stop":         case_reference_stop(hertz);
      "wake_offsets": begin
        case_wake_offset( 2.3,  0);
        case_wake_offset(-2.3,  0);
        case_wake_offset( 3.05, 1);
        case_wake_offset(-3.05, 1);
        case_wake_offset( 3.2,  1);
        case_wake_offset(-3.2,  1);
      end
      "standby_cycles":         case_standby_cycles("standby_cycles", 1000, 0);
      "standby_anywhere":       case_standby_cycles("standby_anywhere", 200, 1);
      "standby_mid_search":     case_standby_mid_search();
      "standby_mid_wake_check": case_standby_mid_wake_check();
      "dead_beyond":            case_dead_beyond(hertz);
      "release_phase":          case_release_phase();
      "registers":              case_registers();
      "reference_jumps":        case_reference_jumps(hertz);
      "search_stops":           case_search_stops(hertz);
      "recal_with_standby":     case_recal_standby(name, 1);
      "recal_in_standby":       case_recal_standby(name, 0);
      "cal_fail_cleared":       case_cal_fail_cleared(hertz);
      "reset_async":            case_reset_async();
      "standby_clock_gate":     case_standby_clock_gate();
      "standby_readback":       case_standby_readback();
      "reset_in_standby":       case_reset_in_standby();
      "enable_in_standby":      case_enable_in_standby();
      default: $fatal(1, "unknown case");
    endcase
    $finish;
  end

endmodule
