// -----------------------------------------------------------------------------
// torpor_ctrl.sv    torpor-clock sequencer, band search and registers
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

module torpor_ctrl
  import torpor_ctrl_pkg::*;
(
  // IP ports
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       standby,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock,
  output logic       cal_fail,

  // pll_core controls
  output logic [2:0] band,
  output logic       pfd_rst,
  output logic       div_rstb,
  output logic       div4_rstb,
  output logic       pump_en,
  output logic       preset,
  output logic       presetb,
  output logic       vco_en,
  output logic       kick,
  output logic       hold,
  output logic       bias_en,

  // pll_core observations
  input  logic       up,
  input  logic       dn,
  input  logic       div2,
  input  logic       div4,
  input  logic       fb
);

  // ===========================================================================
  // Reset
  // ===========================================================================

  logic reset_n;

  torpor_reset_sync reset_synchroniser (.clk(ref_clk), .in_n(rst_n), .out_n(reset_n));

  // ===========================================================================
  // Clock gate
  // ===========================================================================

  // In standby everything but the reset and standby synchronisers and the
  // gate's own flops holds still, so it runs on seq_clk, which the kit's
  // clock gate stops. The gate shuts once the sequencer has been in standby,
  // or held in off by standby, with no kick left for QUIET_CYCLES edges, so
  // that the synchronisers from the divider domain have taken the stopped
  // ring's last levels. It opens from the next edge on when standby falls or
  // the block is disabled. It also passes single edges, so that the
  // registers answer in standby as at any other time: the edge after a new
  // read address, and the edge of a register write and the one after it.
  // reg_rdata still samples the old value on the write's own edge, so the
  // second edge (written) is the one that lets a read at the same address
  // see the write.
  localparam int QUIET_CYCLES = 4;

  logic       seq_clk;
  logic       standby_q;
  logic       enable;
  logic       asleep;
  logic [2:0] quiet;
  logic [3:0] addr_seen;
  logic       written;
  logic       gate_open;

  assign gate_open = !(quiet == 3'(QUIET_CYCLES) && standby_q && enable) || reg_we || written
                     || reg_addr != addr_seen;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      addr_seen <= '0;
      written   <= 1'b0;
    end else begin
      addr_seen <= reg_addr;
      written   <= reg_we;
    end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)                              quiet <= '0;
    else if (!(asleep && standby_q && enable)) quiet <= '0;
    else if (quiet != 3'(QUIET_CYCLES))        quiet <= quiet + 3'd1;

  torpor_clock_gate sequencer_gate (.clk(ref_clk), .enable(gate_open), .gclk(seq_clk));

  // ===========================================================================
  // Registers
  // ===========================================================================

  logic       override, auto_recal;
  logic       recal_write;
  logic [2:0] override_band;
  logic       ref_lost_seen;
  logic [9:0] last_count;
  state_t     state;
  logic       lock_state;

  logic       ref_lost_sync;
  logic       loop_closed;

  assign recal_write = reg_we && reg_addr == ADDR_CONTROL && reg_wdata[CONTROL_RECALIBRATE];

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n) begin
      enable        <= 1'b1;
      override      <= 1'b0;
      auto_recal    <= 1'b1;
      override_band <= '0;
      ref_lost_seen <= 1'b0;
    end else begin
      if (ref_lost_sync && loop_closed) ref_lost_seen <= 1'b1;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            enable     <= reg_wdata[CONTROL_ENABLE];
            override   <= reg_wdata[CONTROL_OVERRIDE];
            auto_recal <= reg_wdata[CONTROL_AUTO_RECAL];
          end
          ADDR_OVERRIDE:
            if (reg_wdata <= 8'd7) override_band <= reg_wdata[2:0];
          ADDR_STATUS:
            if (reg_wdata[STATUS_REF_LOST]) ref_lost_seen <= 1'b0;
          default: ;
        endcase
      end
    end

  // read back, one cycle after the address
  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n) reg_rdata <= '0;
    else case (reg_addr)
      ADDR_CONTROL:    reg_rdata <= {4'b0, auto_recal, 1'b0, override, enable};
      ADDR_OVERRIDE:   reg_rdata <= {5'b0, override_band};
      ADDR_STATUS:     reg_rdata <= {state, 1'b0, ref_lost_seen, cal_fail, lock};
      ADDR_BAND:       reg_rdata <= {5'b0, band};
      ADDR_COUNT_LOW:  reg_rdata <= last_count[7:0];
      ADDR_COUNT_HIGH: reg_rdata <= {6'b0, last_count[9:8]};
      default:         reg_rdata <= '0;
    endcase

  // ===========================================================================
  // Frequency counter
  // ===========================================================================

  logic       window;
  logic [9:0] div4_count;
  logic [5:0] idle;
  logic [5:0] longest;
  logic       div4_done;
  logic       done_sync;
  logic       gap_seen;

  torpor_counter counter (
    .rst_n   (reset_n),
    .div4    (div4),
    .window  (window),
    .idle    (idle),
    .count   (div4_count),
    .longest (longest),
    .done    (div4_done)
  );

  torpor_sync done_synchroniser (.clk(seq_clk), .rst_n(reset_n), .in(div4_done), .out(done_sync));

  // A wait for a reference toggle of over two reference periods, at the rate
  // that the count itself gives, means that the reference stopped in the
  // window. Below GAP_MIN_COUNT div4 may miss toggles, and a saturated count
  // has no rate.
  assign gap_seen = div4_count >= 10'(GAP_MIN_COUNT) && div4_count != '1 && longest > 6'(div4_count[9:5]);

  // ---------------------------------------------------------------------------
  // Measurement: settle, count over the window, then wait for done
  // ---------------------------------------------------------------------------

  // The done flag must be seen low during the window before its rise is
  // trusted, because a stopped div4 leaves the last done flag standing. A
  // count with a gap is taken again.
  typedef enum logic [1:0] {MEASURE_IDLE, MEASURE_SETTLE, MEASURE_COUNT, MEASURE_WAIT} measure_t;

  measure_t   measure;
  logic [5:0] measure_timer;
  logic       measure_cleared;
  logic       measure_start;
  logic       measure_abort;
  logic       measure_done;
  logic [9:0] measure_count;

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n) begin
      measure         <= MEASURE_IDLE;
      measure_timer   <= '0;
      measure_cleared <= 1'b0;
      measure_done    <= 1'b0;
      measure_count   <= '0;
      window          <= 1'b0;
    end else begin
      measure_done <= 1'b0;

      // standby and disable close the window on their first cycle
      if (measure_abort || standby_q || !enable) begin
        measure <= MEASURE_IDLE;
        window  <= 1'b0;
      end else case (measure)
        MEASURE_IDLE:
          if (measure_start) begin
            measure       <= MEASURE_SETTLE;
            measure_timer <= 6'(SETTLE_CYCLES - 1);
          end

        // The ring is held while kick is high, so settling starts after it.
        MEASURE_SETTLE:
          if (kick) begin
            measure_timer <= 6'(SETTLE_CYCLES - 1);
          end else if (measure_timer == 0) begin
            measure         <= MEASURE_COUNT;
            measure_timer   <= 6'(COUNT_WINDOW - 1);
            measure_cleared <= 1'b0;
            window          <= 1'b1;
          end else begin
            measure_timer <= measure_timer - 6'd1;
          end

        MEASURE_COUNT: begin
          if (!done_sync) measure_cleared <= 1'b1;
          if (measure_timer == 0) begin
            measure       <= MEASURE_WAIT;
            measure_timer <= 6'(COUNT_TIMEOUT - 1);
            window        <= 1'b0;
          end else begin
            measure_timer <= measure_timer - 6'd1;
          end
        end

        MEASURE_WAIT:
          if (measure_cleared && done_sync && gap_seen) begin
            measure       <= MEASURE_SETTLE;
            measure_timer <= 6'(SETTLE_CYCLES - 1);
          end else if (measure_cleared && done_sync) begin
            measure       <= MEASURE_IDLE;
            measure_count <= div4_count;
            measure_done  <= 1'b1;
          end else if (measure_timer == 0) begin
            measure       <= MEASURE_IDLE;
            measure_count <= '0;
            measure_done  <= 1'b1;
          end else begin
            if (!done_sync) measure_cleared <= 1'b1;
            measure_timer <= measure_timer - 6'd1;
          end
      endcase
    end

  // distance of a count from the target
  function automatic logic [9:0] error_of(input logic [9:0] value);
    return (value >= 10'(COUNT_TARGET)) ? value - 10'(COUNT_TARGET) : 10'(COUNT_TARGET) - value;
  endfunction

  // ===========================================================================
  // Lock window
  // ===========================================================================

  logic up_late, dn_late;
  logic up_wide, dn_wide;
  logic [1:0] wide_sync;
  logic wide;

  torpor_delay_line up_delay (.in(up), .out(up_late));
  torpor_delay_line dn_delay (.in(dn), .out(dn_late));

  // A pulse still high when its delayed copy rises is wider than the window.
  always_ff @(posedge up_late or negedge reset_n)
    if (!reset_n) up_wide <= 1'b0;
    else          up_wide <= up;

  always_ff @(posedge dn_late or negedge reset_n)
    if (!reset_n) dn_wide <= 1'b0;
    else          dn_wide <= dn;

  torpor_sync #(.WIDTH(2)) wide_synchroniser (
    .clk   (seq_clk),
    .rst_n (reset_n),
    .in    ({up_wide, dn_wide}),
    .out   (wide_sync)
  );

  assign wide = |wide_sync;

  // ===========================================================================
  // Reference watchdog and divider release
  // ===========================================================================

  logic ref_toggle;
  logic ref_lost;
  logic ref_present;
  logic release_request;
  logic release_sync;
  logic hold_div4;

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n) ref_toggle <= 1'b0;
    else          ref_toggle <= !ref_toggle;

  torpor_watchdog watchdog (
    .rst_n      (reset_n),
    .div4       (div4),
    .ref_toggle (ref_toggle),
    .idle       (idle),
    .ref_lost   (ref_lost)
  );

  torpor_sync ref_lost_synchroniser (.clk(seq_clk), .rst_n(reset_n), .in(ref_lost), .out(ref_lost_sync));

  // With the reference stopped there is no edge to register the loss on, so
  // it clears lock and holds the PFD at once and ends on reference edges.
  torpor_reset_sync ref_present_synchroniser (.clk(seq_clk), .in_n(reset_n && !ref_lost), .out_n(ref_present));

  torpor_release divider_release (
    .div2      (div2),
    .div4      (div4),
    .ref_clk   (ref_clk),
    .request   (release_request),
    .hold_div4 (hold_div4),
    .div_rstb  (div_rstb)
  );

  torpor_sync release_synchroniser (.clk(seq_clk), .rst_n(reset_n), .in(div_rstb), .out(release_sync));

  // ===========================================================================
  // Ring activity
  // ===========================================================================

  // Bit 3 of a div4 count changes every two reference periods at lock (div4
  // is a quarter of the ring, so four div4 edges make one reference period),
  // slow enough to sample on the reference. Bit 2 changed every period, with
  // its edges on the reference's own edges at lock, and was read as still
  // for eight periods while locked at 352 MHz. A stopped ring leaves it
  // still, which is how a ring that died beyond its control range is found
  // with the loop closed, since the PFD then holds up and drives vctrl
  // further out. A ring still running at a quarter of its target or faster
  // changes it within the eight periods of STILL_CYCLES.
  logic [3:0] div4_ticks;
  logic       tick_sync;
  logic       tick_last;
  logic [3:0] still_cycles;
  logic       ring_stopped;

  always_ff @(posedge div4 or negedge reset_n)
    if (!reset_n) div4_ticks <= '0;
    else          div4_ticks <= div4_ticks + 4'd1;

  torpor_sync tick_synchroniser (.clk(seq_clk), .rst_n(reset_n), .in(div4_ticks[3]), .out(tick_sync));

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n) begin
      tick_last    <= 1'b0;
      still_cycles <= '0;
    end else begin
      tick_last <= tick_sync;
      if (tick_last != tick_sync) still_cycles <= '0;
      else if (!ring_stopped)     still_cycles <= still_cycles + 4'd1;
    end

  assign ring_stopped = still_cycles == 4'(STILL_CYCLES);

  // ===========================================================================
  // Sequencer
  // ===========================================================================

  logic        calibrated;
  logic        searching;
  logic        recal_pending;
  logic [1:0]  search_step;
  logic [2:0]  first_band;
  logic [9:0]  first_count;
  logic        keep_first;
  logic [9:0]  kept_error;
  logic [8:0]  timer;
  logic [4:0]  good_cycles;
  logic [2:0]  bad_cycles;
  logic [5:0]  kick_timer;
  logic        pfd_hold;
  logic        release_low;
  logic        released;
  logic        lock_ready;
  logic        retry;

  // The standby synchroniser has no reset, so that a standby held through
  // rst_n is seen on the first edge out of reset and the start waits for it.
  torpor_sync standby_synchroniser (.clk(ref_clk), .rst_n(1'b1), .in(standby), .out(standby_q));

  // release_sync lags div_rstb by two cycles and still shows the last release
  // when the request rises again, so it counts only once seen low since then.
  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n)              release_low <= 1'b0;
    else if (!release_request) release_low <= 1'b0;
    else if (!release_sync)    release_low <= 1'b1;

  assign released = release_request && release_low && release_sync;

  // end of the search: the nearer of the last two counts, or the last alone
  assign keep_first = search_step == 2'd3 && error_of(measure_count) >= error_of(first_count);
  assign kept_error = keep_first ? error_of(first_count) : error_of(measure_count);

  // loss with the loop closed
  assign lock_ready = !wide && good_cycles == 5'(LOCK_CYCLES - 1);

  always_comb
    case (state)
      STATE_RELEASE: retry = !released && timer == 0;
      STATE_ACQUIRE: retry = ring_stopped || (timer == 0 && !lock_ready);
      STATE_LOCKED:  retry = ring_stopped || (wide && bad_cycles == 3'(UNLOCK_CYCLES - 1));
      default:       retry = 1'b0;
    endcase

  always_ff @(posedge seq_clk or negedge reset_n)
    if (!reset_n) begin
      state           <= STATE_OFF;
      band            <= '0;
      calibrated      <= 1'b0;
      searching       <= 1'b0;
      recal_pending   <= 1'b0;
      search_step     <= '0;
      first_band      <= '0;
      first_count     <= '0;
      last_count      <= '0;
      timer           <= '0;
      good_cycles     <= '0;
      bad_cycles      <= '0;
      kick_timer      <= '0;
      lock_state      <= 1'b0;
      cal_fail        <= 1'b0;
      bias_en         <= 1'b0;
      preset          <= 1'b0;
      vco_en          <= 1'b0;
      pump_en         <= 1'b0;
      hold            <= 1'b0;
      pfd_hold        <= 1'b1;
      release_request <= 1'b0;
      measure_start   <= 1'b0;
      measure_abort   <= 1'b0;
    end else begin
      measure_start <= 1'b0;
      measure_abort <= 1'b0;
      if (kick_timer != 0) kick_timer <= kick_timer - 6'd1;
      if (measure_done) last_count <= measure_count;

      // A recalibration is kept until a preset or start has run.
      if (recal_write) recal_pending <= 1'b1;

      // -----------------------------------------------------------------------
      // Mode changes that override every state
      // -----------------------------------------------------------------------

      if (!enable) begin
        state           <= STATE_OFF;
        calibrated      <= 1'b0;
        searching       <= 1'b0;
        lock_state      <= 1'b0;
        cal_fail        <= 1'b0;
        bias_en         <= 1'b0;
        preset          <= 1'b0;
        vco_en          <= 1'b0;
        pump_en         <= 1'b0;
        hold            <= 1'b0;
        pfd_hold        <= 1'b1;
        release_request <= 1'b0;
        measure_abort   <= 1'b1;

      end else if (standby_q && state != STATE_STANDBY && state != STATE_OFF) begin
        // The band and preset are left as they are.
        state           <= STATE_STANDBY;
        if (searching || state == STATE_PRESET || state == STATE_START) calibrated <= 1'b0;
        searching       <= 1'b0;
        lock_state      <= 1'b0;
        bias_en         <= 1'b0;
        vco_en          <= 1'b0;
        pump_en         <= 1'b0;
        hold            <= 1'b1;
        pfd_hold        <= 1'b1;
        release_request <= 1'b0;
        measure_abort   <= 1'b1;

      end else if (recal_pending && state != STATE_STANDBY && state != STATE_OFF && state != STATE_START
                   && state != STATE_PRESET) begin
        state           <= STATE_PRESET;
        timer           <= 9'(PRESET_CYCLES - 1);
        searching       <= 1'b0;
        lock_state      <= 1'b0;
        cal_fail        <= 1'b0;
        preset          <= 1'b1;
        pfd_hold        <= 1'b1;
        release_request <= 1'b0;
        measure_abort   <= 1'b1;

      end else if (ref_lost_sync && loop_closed) begin
        // Realign once the reference is back.
        state           <= STATE_RELEASE;
        timer           <= '1;
        lock_state      <= 1'b0;
        pfd_hold        <= 1'b1;
        release_request <= 1'b0;

      end else if (retry) begin
        state           <= state_t'(auto_recal ? STATE_PRESET : STATE_RELEASE);
        timer           <= auto_recal ? 9'(PRESET_CYCLES - 1) : '1;
        if (auto_recal) preset <= 1'b1;
        lock_state      <= 1'b0;
        pfd_hold        <= 1'b1;
        release_request <= 1'b0;

      end else case (state)

        // ---------------------------------------------------------------------
        // Cold start
        // ---------------------------------------------------------------------

        // After a reset or an enable with standby high, the core stays at its
        // standby levels until standby falls.
        STATE_OFF:
          if (standby_q) begin
            hold <= 1'b1;
          end else begin
            state   <= STATE_START;
            timer   <= 9'(START_CYCLES - 1);
            bias_en <= 1'b1;
            preset  <= 1'b1;
            hold    <= 1'b0;
          end

        STATE_START, STATE_PRESET:
          if (timer == 0) begin
            vco_en        <= 1'b1;
            pump_en       <= 1'b1;
            kick_timer    <= 6'(KICK_CYCLES);
            recal_pending <= 1'b0;
            if (override) begin
              band       <= override_band;
              calibrated <= 1'b1;
              preset     <= 1'b0;
              state      <= STATE_RELEASE;
              timer      <= '1;
            end else begin
              state         <= STATE_SEARCH;
              searching     <= 1'b1;
              calibrated    <= 1'b0;
              search_step   <= '0;
              band          <= 3'b100;
              measure_start <= 1'b1;
            end
          end else begin
            timer <= timer - 9'd1;
          end

        // ---------------------------------------------------------------------
        // Band search: three binary steps, then the neighbour across the target
        // ---------------------------------------------------------------------

        STATE_SEARCH:
          if (measure_done) begin
            if (search_step < 2'd2) begin
              // a fast ring needs more capacitance, so a higher code
              if (measure_count <= 10'(COUNT_TARGET))
                band[2 - search_step] <= 1'b0;
              band[1 - search_step] <= 1'b1;
              search_step   <= search_step + 2'd1;
              measure_start <= 1'b1;
            end else if (search_step == 2'd2 && measure_count != 10'(COUNT_TARGET)
                         && !(measure_count > 10'(COUNT_TARGET) && band == 3'd7)) begin
              first_band    <= band;
              first_count   <= measure_count;
              band          <= (measure_count > 10'(COUNT_TARGET)) ? band + 3'd1 : band - 3'd1;
              search_step   <= 2'd3;
              measure_start <= 1'b1;
            end else begin
              searching <= 1'b0;
              if (keep_first) band <= first_band;
              if (kept_error <= 10'(CAL_LIMIT)) begin
                calibrated <= 1'b1;
                preset     <= 1'b0;
                state      <= STATE_RELEASE;
                timer      <= '1;
              end else begin
                cal_fail <= 1'b1;
                state    <= STATE_FAILED;
                timer    <= 9'(HOLDOFF_CYCLES - 1);
              end
            end
          end

        // Loop open, ring at the preset voltage. Auto-recalibration tries
        // again after the hold-off, because the reference may have stopped
        // or moved during the search.
        STATE_FAILED:
          if (timer != 0) begin
            timer <= timer - 9'd1;
          end else if (auto_recal) begin
            state    <= STATE_PRESET;
            timer    <= 9'(PRESET_CYCLES - 1);
            cal_fail <= 1'b0;
          end

        // ---------------------------------------------------------------------
        // Loop closing and lock detection
        // ---------------------------------------------------------------------

        // div_rstb comes back from the div4 domain. pfd_rst then falls on the
        // next falling reference edge, half a period from both inputs.
        STATE_RELEASE: begin
          release_request <= 1'b1;
          pfd_hold        <= !released;
          if (released) begin
            state       <= STATE_ACQUIRE;
            timer       <= 9'(ACQUIRE_LIMIT - 1);
            good_cycles <= '0;
          end else begin
            timer <= timer - 9'd1;
          end
        end

        STATE_ACQUIRE:
          if (lock_ready) begin
            state      <= STATE_LOCKED;
            lock_state <= 1'b1;
            bad_cycles <= '0;
          end else begin
            good_cycles <= wide ? '0 : good_cycles + 5'd1;
            timer       <= timer - 9'd1;
          end

        STATE_LOCKED:
          bad_cycles <= wide ? bad_cycles + 3'd1 : '0;

        // ---------------------------------------------------------------------
        // Standby and wake
        // ---------------------------------------------------------------------

        STATE_STANDBY:
          if (!standby_q) begin
            bias_en    <= 1'b1;
            hold       <= 1'b0;
            vco_en     <= 1'b1;
            pump_en    <= 1'b1;
            kick_timer <= 6'(KICK_CYCLES);
            if (calibrated && !override && !recal_pending) begin
              state         <= STATE_WAKE;
              measure_start <= 1'b1;
            end else begin
              state    <= STATE_PRESET;
              timer    <= 9'(START_CYCLES - 1);
              preset   <= 1'b1;
              cal_fail <= 1'b0;
            end
          end

        // The pump still steers to vdump while the wake count runs.
        STATE_WAKE:
          if (measure_done) begin
            if (error_of(measure_count) >= 10'(WAKE_LIMIT)) begin
              state  <= STATE_PRESET;
              timer  <= 9'(PRESET_CYCLES - 1);
              preset <= 1'b1;
            end else begin
              state <= STATE_RELEASE;
              timer <= '1;
            end
          end

        default: state <= STATE_OFF;
      endcase
    end

  // ===========================================================================
  // Outputs
  // ===========================================================================

  logic pfd_hold_fall;

  // pfd_hold is still in standby, so its falling-edge flop takes seq_clk too.
  always_ff @(negedge seq_clk or negedge reset_n)
    if (!reset_n) pfd_hold_fall <= 1'b1;
    else          pfd_hold_fall <= pfd_hold;

  assign pfd_rst     = pfd_hold_fall || !ref_present;
  assign div4_rstb   = vco_en && !hold_div4;
  assign loop_closed = state == STATE_RELEASE || state == STATE_ACQUIRE || state == STATE_LOCKED;
  assign lock        = lock_state && ref_present;
  assign kick        = kick_timer != 0;
  assign presetb     = !preset;
  assign asleep      = (state == STATE_STANDBY || state == STATE_OFF) && !kick;

endmodule
