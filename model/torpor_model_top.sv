// -----------------------------------------------------------------------------
// torpor_model_top.sv    model scenarios: cold_start, relock, steps
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_model_top;

  import torpor_model_pkg::*;

  // ===========================================================================
  // Controller around the models
  // ===========================================================================

  `include "torpor_system_harness.svh"

  // sequencer trace with +trace
  bit trace = 0;
  initial trace = $test$plusargs("trace");
  always @(system.ctrl.state)
    if (trace) $display("trace %0.3f us: state %0d band %0d count %0d vctrl %0.4f", $realtime / 1e9,
                        system.ctrl.state, system.ctrl.band, system.ctrl.last_count, filter.vctrl_now());
  // the band has already moved on when the count lands
  always @(system.ctrl.last_count)
    if (trace) $display("trace %0.3f us: count %0d, next band %0d", $realtime / 1e9, system.ctrl.last_count,
                        system.ctrl.band);

  // ===========================================================================
  // Core alone, driven as in the transistor settling run
  // ===========================================================================

  logic       steps_ref, steps_pfd_rst, steps_div_rstb, steps_kick;
  logic       steps_up, steps_dn, steps_div2, steps_div4, steps_fb;
  logic [2:0] steps_band;
  logic       steps_on;

  torpor_core_model steps_core (
    .ref_clk(steps_ref), .band(steps_band), .bias_en(steps_on), .vco_en(steps_on), .kick(steps_kick),
    .pump_en(steps_on), .preset(1'b0), .hold(1'b0), .pfd_rst(steps_pfd_rst), .div_rstb(steps_div_rstb),
    .div4_rstb(steps_on), .up(steps_up), .dn(steps_dn), .div2(steps_div2), .div4(steps_div4), .fb(steps_fb)
  );

  // ===========================================================================
  // Helpers
  // ===========================================================================

  string scenario, params_path;
  real   fref, timeout_us;

  function automatic real plus_real(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  task automatic require_plus(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      $display("error: +%s is required by scenario %s", name, scenario);
      $fatal(1, "missing plusarg");
    end
  endtask

  task automatic give_up(string message);
    $display("error: %s", message);
    $fatal(1, "scenario failed");
  endtask

  task automatic cold_start(output real lock_time_us);
    real   started, limit;
    standby = 1'b0;
    rst_n   = 1'b0;
    system.core.power_up(vdd, vdd);
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) rst_n = 1'b1;
    started = now_s();
    limit   = started + timeout_us * 1e-6;
    lock_time_us = -1;
    while (now_s() < limit) begin
      @(posedge ref_clk);
      if (lock) begin
        lock_time_us = (now_s() - started) * 1e6;
        return;
      end
      if (cal_fail) return;
    end
    give_up($sformatf("no lock and no cal_fail within %0.1f us", timeout_us));
  endtask

  // ===========================================================================
  // Scenarios
  // ===========================================================================

  initial begin
    real lock_time_us;

    clear_inputs();
    steps_on  = 1'b0;
    steps_ref = 1'b0;
    steps_kick = 1'b0;
    steps_pfd_rst  = 1'b1;
    steps_div_rstb = 1'b0;
    steps_band = '0;

    if (!$value$plusargs("params=%s", params_path)) give_up("+params=FILE is required");
    if (!$value$plusargs("scenario=%s", scenario)) give_up("+scenario=NAME is required");
    if (scenario == "steps") steps_mode = 1;
    load(params_path);
    timeout_us = plus_real("timeout_us", 200);

    case (scenario)
      "cold_start": begin
        require_plus("fref");
        fref = plus_real("fref", 0);
        reference.set_frequency(fref);
        cold_start(lock_time_us);
        if (lock) $display("cold_start_us = %0.3f", lock_time_us);
        $display("band = %0d", system.ctrl.band);
        $display("band_searches = %0d", searches);
        $display("cal_fail = %0d", cal_fail);
      end

      "relock": begin
        real standby_us, entered, vctrl_before, woken;
        int  searches_before, check_count;
        bit  checking;
        require_plus("fref");
        fref       = plus_real("fref", 0);
        standby_us = plus_real("standby_us", 100);
        reference.set_frequency(fref);
        cold_start(lock_time_us);
        if (!lock) give_up("the cold start before standby ended in cal_fail");
        repeat (32) @(posedge ref_clk);

        @(negedge ref_clk) standby = 1'b1;
        entered = now_s();
        @(posedge ref_clk);
        @(posedge ref_clk);
        vctrl_before = filter.vctrl_now();
        #(in_fs(standby_us * 1e-6 - (now_s() - entered)));
        searches_before = searches;
        @(negedge ref_clk);
        $display("droop_mv = %0.3f", (filter.vctrl_now() - vctrl_before) * 1e3);
        $display("wake_vctrl = %0.6f", filter.vctrl_now());
        $display("wake_error_pct = %0.4f",
                 (frequency(system.ctrl.band, filter.vctrl_now()) / (divide * fref) - 1) * 100);
        standby = 1'b0;
        woken   = now_s();
        checking    = 0;
        check_count = -1;
        while (!lock) begin
          @(posedge ref_clk);
          if ((now_s() - woken) * 1e6 > timeout_us) give_up("no lock after the wake");

          // the wake check's own count, taken as the state leaves wake
          if (system.ctrl.state == torpor_ctrl_pkg::STATE_WAKE) checking = 1;
          else if (checking && check_count < 0) check_count = system.ctrl.last_count;
        end
        if (check_count < 0) give_up("the wake check never ended");
        $display("wake_check_count = %0d", check_count);
        $display("relock_us = %0.3f", (now_s() - woken) * 1e6);
        $display("relock_band_searches = %0d", searches - searches_before);
        $display("wake_count = %0d", system.ctrl.last_count);
      end

      "steps": begin
        string edges_path, out_path, line;
        int    edges_file, out_file, count, fb_edges, level;
        real   edge_time, release_time, pfd_release, stop_time, start_vctrl;
        require_plus("band");
        require_plus("vctrl");
        require_plus("edges");
        require_plus("release");
        require_plus("pfd_release");
        require_plus("stop");
        require_plus("out");
        void'($value$plusargs("edges=%s", edges_path));
        void'($value$plusargs("out=%s", out_path));
        steps_band   = 3'(int'(plus_real("band", 0)));
        start_vctrl  = plus_real("vctrl", 0);
        release_time = plus_real("release", 0);
        pfd_release  = plus_real("pfd_release", 0);
        stop_time    = plus_real("stop", 0);
        if (!(release_time < pfd_release && pfd_release < stop_time)) give_up("needs release < pfd_release < stop");

        edges_file = $fopen(edges_path, "r");
        if (edges_file == 0) give_up($sformatf("cannot open %s", edges_path));
        out_file = $fopen(out_path, "w");
        if (out_file == 0) give_up($sformatf("cannot write %s", out_path));

        steps_core.power_up(start_vctrl, start_vctrl);
        steps_on   = 1'b1;
        steps_kick = 1'b1;
        fork
          begin
            #(in_fs(2e-9)) steps_kick = 1'b0;
          end
          begin
            #(in_fs(release_time - now_s())) steps_div_rstb = 1'b1;
          end
          begin
            #(in_fs(pfd_release - now_s())) steps_pfd_rst = 1'b0;
          end
          begin
            level = 1;
            count = 0;
            while (!$feof(edges_file)) begin
              line = "";
              if ($fgets(line, edges_file) == 0) break;
              if ($sscanf(line, "%f", edge_time) != 1) continue;
              if (edge_time * SECOND < $realtime) give_up("reference edge times are not ascending");
              #(in_fs(edge_time - now_s())) steps_ref = level[0];
              level = 1 - level;
              count++;
            end
            if (count == 0) give_up($sformatf("no reference edges in %s", edges_path));
          end
          begin
            fb_edges = 0;
            forever begin
              @(posedge steps_fb);
              if (steps_div_rstb) begin
                $fdisplay(out_file, "%0.9e", now_s());
                fb_edges++;
              end
            end
          end
        join_none
        #(in_fs(stop_time - now_s()));
        $fclose(out_file);
        $fclose(edges_file);
        $display("fb_edges = %0d", fb_edges);
      end

      default: give_up($sformatf("unknown scenario %s", scenario));
    endcase
    $finish;
  end

endmodule
