// -------------------------------------------------------------------------------------------------
// tb_gurtick_logic.sv: self-checking logic bench around a behavioural analog side
// -------------------------------------------------------------------------------------------------
// Runs on the RTL or on the gate-level netlist (define GATE_LEVEL). Ends with one line:
//   RESULT failures N unknown_outputs M gated_edges_per_conversion E
`timescale 1ns / 1ps

module tb_gurtick_logic;

  // ---- DUT --------------------------------------------------------------------------------------
  logic       CLK = 1'b0, RST_N = 1'b0, START = 1'b0, FIRED = 1'b0, PASS = 1'b0;
  logic       DONE_RAW = 1'b0, TRIM = 1'b0, CODE_WR = 1'b0;
  wire        RST, CLR, DONE, OVF, ERR, LOAD, TRIM_OK, TRIM_ERR, TSEL;
  wire  [9:0] COUNT;
  wire  [4:0] TRIAL;

  gurtick_logic dut (
      .CLK(CLK), .RST_N(RST_N), .START(START), .FIRED(FIRED), .PASS(PASS), .DONE_RAW(DONE_RAW),
      .TRIM(TRIM), .CODE_WR(CODE_WR), .RST(RST), .CLR(CLR), .DONE(DONE), .OVF(OVF), .ERR(ERR),
      .LOAD(LOAD), .TRIM_OK(TRIM_OK), .TRIM_ERR(TRIM_ERR), .TSEL(TSEL), .COUNT(COUNT),
      .TRIAL(TRIAL)
  );

  wire [26:0] outs = {RST, CLR, DONE, OVF, ERR, LOAD, TRIM_OK, TRIM_ERR, TSEL, COUNT, TRIAL};

`ifdef GATE_LEVEL
  wire gclk = dut.\u_ctrl.gclk ;
`else
  wire gclk = dut.u_ctrl.gclk;
`endif

  // ---- bookkeeping ------------------------------------------------------------------------------
  integer failures        = 0;
  integer unknown_outputs = 0;
  integer edges_max       = -1;
  string  case_name       = "init";
  bit     run_watch       = 0;
  integer run_edges       = 0;
  real    t_out_first     = -1.0;

  task automatic check(input bit ok, input string msg);
    if (!ok) begin
      failures++;
      $display("FAIL: [%s] %s (t %0.2f ns)", case_name, msg, $realtime);
    end
  endtask

  task automatic count_unknown(input string where);
    integer k, n;
    n = 0;
    for (k = 0; k < 27; k++) if ($isunknown(outs[k])) n++;
    if (n > 0) $display("UNKNOWN: [%s] %0d output bits X or Z %s (t %0.2f ns)", case_name, n, where,
                        $realtime);
    unknown_outputs += n;
  endtask

  // Any X or Z on an output while RST_N is high and settled
  bit watch_x = 0;
  always @(outs) if (watch_x) begin
    #0.01;
    if (watch_x && $isunknown(outs)) count_unknown("during the run");
  end

  // ---- clock ------------------------------------------------------------------------------------
  real tclk = 4.7;
  initial forever begin
    #(tclk / 2) CLK = 1'b1;
    #(tclk / 2) CLK = 1'b0;
  end

  // Synchronous inputs change a quarter period after a rising CLK edge.
  task automatic cycles(input integer n);
    repeat (n) @(posedge CLK);
    #(tclk / 4);
  endtask

  // ---- analog side: former and ring -------------------------------------------------------------
  // FIRED 0.2 ns after a hit taken with RST low, low 1 ns after RST rises. The ring sends n PASS
  // pulses one loop delay apart, the first one loop delay after the hit; a width of one loop delay
  // or more fills the ring (PASS high for good); n < 0 never ends; CLR stops it.
  integer ring_n      = 0;
  real    ring_t      = 6.6;
  real    ring_w      = 1.0;
  real    runt_w      = 0.1;
  real    t_hit       = 0.0;
  real    t_last_pass = 0.0;
  integer passes_sent = 0;
  event   hit_ev;

  always @(posedge RST) #1 FIRED = 1'b0;

  always @(hit_ev) begin : ring_proc
    integer k;
    if (RST !== 1'b0 || FIRED) disable ring_proc;
    t_hit = $realtime;
    #0.2 FIRED = 1'b1;
    #(ring_t - 0.2);
    if (ring_w >= ring_t) begin
      if (!CLR) begin
        PASS = 1'b1;
        passes_sent++;
        t_last_pass = $realtime;
      end
    end else begin
      for (k = 0; ring_n < 0 || k < ring_n; k++) begin
        if (CLR) disable ring_proc;
        PASS = 1'b1;
        passes_sent++;
        t_last_pass = $realtime;
        if (ring_n > 0 && k == ring_n - 1 && runt_w > 0) begin  // narrow last pass
          #(runt_w) PASS = 1'b0;
          #(ring_t - runt_w);
        end else begin
          #(ring_w) PASS = 1'b0;
          #(ring_t - ring_w);
        end
      end
    end
  end

  always @(posedge CLR) begin
    disable ring_proc;
    PASS = 1'b0;
  end

  // ---- analog side: pass watchdog ---------------------------------------------------------------
  // DONE_RAW falls wd_fall after a restart (FIRED or a PASS rising edge) and rises 1.5 loop delays
  // after the last restart; low while CLR. With wd_free the ramp also runs from CLR falling, so
  // DONE_RAW is already high when a late hit comes.
  bit     wd_free    = 1;
  real    wd_fall    = 0.1;
  integer wd_kicks   = 0;
  integer wd_due     = 0;
  real    t_done_raw = -1.0;

  task automatic wd_kick();
    wd_kicks++;
    DONE_RAW <= #(wd_fall) 1'b0;
    wd_due   <= #(1.5 * ring_t) wd_kicks;
  endtask

  always @(posedge FIRED) wd_kick();
  always @(posedge PASS) wd_kick();
  always @(negedge CLR) if (wd_free) wd_kick();
  always @(posedge CLR) begin
    wd_kicks++;
    DONE_RAW = 1'b0;
  end
  always @(wd_due) if (wd_due == wd_kicks && CLR === 1'b0) begin
    DONE_RAW   = 1'b1;
    t_done_raw = $realtime;
  end

  task automatic hit();
    passes_sent = 0;
    t_done_raw  = -1.0;
    run_watch   = 1;
    run_edges   = 0;
    t_out_first = -1.0;
    ->hit_ev;
    #0.5;
  endtask

  // ---- monitors ---------------------------------------------------------------------------------
  integer load_pulses = 0;
  real    t_load_rise = 0.0, load_width = 0.0;
  always @(posedge LOAD) begin
    load_pulses++;
    t_load_rise = $realtime;
  end
  always @(negedge LOAD) load_width = $realtime - t_load_rise;

  real t_done_rise = 0.0;  // set by wait_done
  real t_done_edge = -1.0;
  always @(posedge DONE) t_done_edge = $realtime;

  real t_clr_rise = 0.0, clr_width = 0.0, t_clr_fall = 0.0, t_rst_rise = 0.0, rst_width = 0.0;
  always @(posedge CLR) t_clr_rise = $realtime;
  always @(negedge CLR) begin
    t_clr_fall = $realtime;
    clr_width  = $realtime - t_clr_rise;
  end
  always @(posedge RST) t_rst_rise = $realtime;
  always @(negedge RST) rst_width = $realtime - t_rst_rise;

  integer gclk_edges = 0;
  always @(posedge gclk) gclk_edges++;

  // COUNT pins still while DONE is high (a change in DONE's own step is its load)
  always @(COUNT) begin : count_watch
    real t;
    t = $realtime;
    #0.01;
    if (DONE === 1'b1 && t_done_edge < t)
      check(0, $sformatf("COUNT changed to %0d while DONE was high", COUNT));
  end

  // Nothing the logic drives moves from the hit until DONE; the clock is stopped from three
  // cycles after FIRED until DONE_RAW.
  always @(outs) if (run_watch && t_out_first < 0) t_out_first = $realtime;
  always @(posedge gclk)
    if (run_watch && DONE_RAW !== 1'b1 && $realtime > t_hit + 0.2 + 3 * tclk + 0.5) run_edges++;

  // ---- sequences --------------------------------------------------------------------------------

  // Every output at its reset value: RST and CLR high, all else low
  task automatic check_reset_outputs(input string where);
    check(RST === 1'b1 && CLR === 1'b1 && {DONE, OVF, ERR, LOAD, TRIM_OK, TRIM_ERR, TSEL} === 7'd0
          && COUNT === 10'd0 && TRIAL === 5'd0, $sformatf(
          "outputs not at their reset values %s: RST %b CLR %b DONE %b OVF %b ERR %b LOAD %b TRIM_OK %b TRIM_ERR %b TSEL %b COUNT %0d TRIAL %0d",
          where, RST, CLR, DONE, OVF, ERR, LOAD, TRIM_OK, TRIM_ERR, TSEL, COUNT, TRIAL));
  endtask

  // RST_N low with CLK period tp, inputs low; checks for X or Z and the reset values.
  task automatic reset_hold(input real tp);
    watch_x   = 0;
    run_watch = 0;
    RST_N     = 1'b0;
    START     = 1'b0;
    CODE_WR   = 1'b0;
    TRIM      = 1'b0;
    ring_n    = 0;
    #(3 * tclk);
    tclk = tp;
    #(3 * tclk);
    count_unknown("while RST_N is low");
    check_reset_outputs("while RST_N is low");
  endtask

  // RST_N released `offset` ns after a falling CLK edge; returns 0.01 ns later.
  task automatic release_reset(input real offset);
    @(negedge CLK);
    #(offset);
    RST_N = 1'b1;
    #0.01;
    count_unknown("right after the release of RST_N");
  endtask

  // The wake after a release: RST and CLR held for 32 CLK rising edges counted from the first
  // after the release (the reset synchroniser's two included); returns once armed.
  task automatic wake();
    real    t_first, t_fall;
    integer n;
    @(posedge CLK);
    t_first = $realtime;
    #(tclk / 4);
    count_unknown("one clock after the release of RST_N");
    watch_x = 1;
    check(RST === 1'b1 && CLR === 1'b1, "RST and CLR high while waking");
    fork
      begin
        wait (RST === 1'b0);
        t_fall = $realtime;
      end
      begin
        #(100 * tclk);
        t_fall = -1;
      end
    join_any
    disable fork;
    check(t_fall > 0, "wake ends");
    n = $rtoi((t_fall - t_first) / tclk + 0.5) + 1;
    check(n == 32, $sformatf("wake holds RST for %0d clock cycles, expected 32", n));
    check(CLR === 1'b0, "CLR released with RST after wake");
    count_unknown("after wake");
    check(DONE === 1'b0 && OVF === 1'b0 && ERR === 1'b0 && LOAD === 1'b0, "flags low after wake");
    check(COUNT === 10'd0, "count 0 after wake");
    check({TRIM_OK, TRIM_ERR, TSEL, TRIAL} === 8'd0, "trim outputs low after wake");
    #(tclk / 4);
  endtask

  // Reset with CLK period tp; checks for X or Z while RST_N is low, after its release and after
  // the wake; returns once armed.
  task automatic power_up(input real tp);
    reset_hold(tp);
    release_reset(tclk / 4);
    wake();
  endtask

  // Waits for DONE up to tmax ns; seen is 1 if it rose.
  task automatic wait_done(input real tmax, output bit seen);
    seen = 0;
    fork
      begin
        wait (DONE === 1'b1);
        seen = 1;
        t_done_rise = $realtime;
      end
      #(tmax);
    join_any
    disable fork;
    #0.1;  // zero-delay gates: other outputs of the same edge
  endtask

  // Checks common to every end: DONE after DONE_RAW (or the early end), outputs still during the
  // run, clock stopped while the ring runs.
  task automatic check_end(input bit by_watchdog);
    real latency;
    run_watch = 0;
    check(t_out_first < 0 || t_out_first > t_done_rise - 0.001, $sformatf(
          "an output moved %0.2f ns after the hit, before DONE", t_out_first - t_hit));
    if (by_watchdog)
      check(run_edges == 0, $sformatf("%0d ctrl clock edges while the ring ran", run_edges));
    else  // woken at 320: two synchroniser stages, a second sample, the end
      check(run_edges <= 5, $sformatf("%0d ctrl clock edges at the early end, expected at most 5",
                                      run_edges));
    if (by_watchdog) begin
      check(t_done_raw > 0, "DONE_RAW rose before DONE");
      latency = (t_done_rise - t_done_raw) / tclk;
      check(latency >= 1.0 && latency <= 4.0, $sformatf(
            "DONE %0.2f clock cycles after DONE_RAW, expected 1 to 4", latency));
    end
  endtask

  // One conversion: hit after `delay` ns, n passes of loop delay t and width w.
  task automatic conversion(input real delay, input integer n, input real t, input real w,
                            input bit exp_ovf);
    bit     seen;
    integer g0, edges;
    ring_n = n;
    ring_t = t;
    ring_w = w;
    #(delay);
    check(DONE === 1'b0, "DONE low before the hit");
    g0 = gclk_edges;
    hit();
    wait_done(n * t + 60 * tclk + 100, seen);
    check(seen, "DONE rises");
    if (seen) begin
      check_end(1);
      check(passes_sent == n, $sformatf("model sent %0d passes, expected %0d", passes_sent, n));
      check(t_done_rise > t_last_pass, "DONE after the last pass");
      check(COUNT === n[9:0], $sformatf("COUNT %0d at DONE, expected %0d", COUNT, n));
      check(OVF === exp_ovf, $sformatf("OVF %b, expected %b", OVF, exp_ovf));
      check(ERR === 1'b0, "ERR low");
      check(CLR === 1'b0 && RST === 1'b0, "RST and CLR low at a normal DONE");
      #(5 * tclk);
      edges = gclk_edges - g0;
      if (edges > edges_max) edges_max = edges;
      check(edges <= 8, $sformatf("%0d ctrl clock edges in the conversion, expected at most 8",
                                  edges));
      check(COUNT === n[9:0], $sformatf("COUNT %0d after DONE, expected %0d", COUNT, n));
    end
  endtask

  // Rising START for `len` clock cycles; RST and CLR high for the 2 cycles after the edge that
  // takes START (CLR may already be high, held by an early end).
  task automatic do_start(input integer len);
    real t_start;
    cycles(1);
    START = 1'b1;
    t_start = $realtime;
    cycles(len);
    START = 1'b0;
    cycles(4);
    check(DONE === 1'b0 && OVF === 1'b0 && ERR === 1'b0, "START clears DONE, OVF and ERR");
    check(RST === 1'b0 && CLR === 1'b0, "armed after START");
    check($rtoi(rst_width / tclk + 0.5) == 2,
          $sformatf("START pulses RST for %0.2f clock cycles, expected 2", rst_width / tclk));
    check($rtoi((t_clr_fall - t_start) / tclk - 0.75 + 0.5) == 2, $sformatf(
          "CLR falls %0.2f clock cycles after the edge that takes START, expected 2",
          (t_clr_fall - t_start) / tclk - 0.75));
    check(COUNT === 10'd0, "count 0 after START");
  endtask

  // Passes on PASS with no hit (stray), one loop delay apart, until CLR
  task automatic stray_passes(input integer n, input real t);
    integer k;
    for (k = 0; k < n && CLR !== 1'b1; k++) begin
      PASS = 1'b1;
      #(1.0) PASS = 1'b0;
      #(t - 1.0);
    end
  endtask

  // ---- trim: the dac's code latches -------------------------------------------------------------
  // The latches take TRIAL (TSEL high) or CODE_IN (TSEL low) while LOAD is high and keep the value
  // at its fall; the shrink leg follows TRIAL while TSEL is high, else the latched code.
  logic [4:0] CODE_IN      = 5'd0;
  logic [4:0] code_kept    = 5'd3;
  integer     loads_trial  = 0;
  integer     loads_input  = 0;
  bit         load_tsel    = 0;
  logic [4:0] load_trial   = 5'd0;
  real        t_load_edge  = -100.0;
  real        t_trial_edge = 0.0;
  always @(posedge LOAD) begin
    load_tsel   = TSEL;
    load_trial  = TRIAL;
    t_load_edge = $realtime;
    if (TSEL === 1'b1) loads_trial++;
    else loads_input++;
  end
  // X to 0 at time 0 of a gate-level run is no LOAD
  always @(negedge LOAD) begin
    if (RST_N === 1'b1) begin
      check(TSEL === load_tsel && TRIAL === load_trial, "TSEL and TRIAL held through LOAD");
      code_kept = load_tsel ? load_trial : CODE_IN;
    end
    t_load_edge = $realtime;
  end
  // The dac's selector must never move on a LOAD edge.
  always @(TSEL)
    if (RST_N === 1'b1)
      check(LOAD === 1'b0 && $realtime - t_load_edge > 1.0, "TSEL moved within 1 ns of a LOAD edge");
  always @(TRIAL) t_trial_edge = $realtime;
  wire [4:0] shrink_code = (TSEL === 1'b1 && RST_N === 1'b1) ? TRIAL : code_kept;

  // ---- trim: ring model -------------------------------------------------------------------------
  // Counts of the 4 ns and 2 ns pulses against the shrink code.
  //   0  a = model_a0 - code ps; n = (w + 300 ps) / a + 2 in whole ps; a <= 0: never dies (n < 0)
  //   1  n = 200 at 4 ns and 200 - (model_d0 + code * model_d_slope) at 2 ns: D set directly
  //   2  every pulse fills the ring
  //   3  N = 400 (the early end at 320, OVF) and N' = 240 at every code: D 80 once N is cut at 320
  integer model_kind    = 0;
  integer model_a0      = 40;
  integer model_d0      = 60;
  integer model_d_slope = 1;

  function automatic integer model_count(input integer code, input bit long_pulse);
    integer a;
    case (model_kind)
      0: begin
        a = model_a0 - code;
        if (a <= 0) return -1;
        return ((long_pulse ? 4000 : 2000) + 300) / a + 2;
      end
      1: return long_pulse ? 200 : 200 - (model_d0 + code * model_d_slope);
      3: return long_pulse ? 400 : 240;
      default: return 1;
    endcase
  endfunction

  // ---- trim: tester -----------------------------------------------------------------------------
  // The handshake of rtl/gurtick_trim.sv: TRIM high, then DONE high with TRIM_OK and TRIM_ERR
  // low; then for each pulse wait for DONE low (armed) or TRIM_OK or TRIM_ERR (over), send it and
  // wait for DONE high. Pulse k (from 0) is 4 ns when k is even, 2 ns when odd. Every conversion is checked as a normal one (count, clock stopped, outputs
  // still). At pulse abort_at:
  //   1 RST_N low in the run         2 RST_N low in the settle before it
  //   3 TRIM low in the run          4 TRIM low in the settle before it
  //   5 CODE_WR in the settle        6 START in the settle
  integer trim_trials[0:15];
  integer trim_pulses = 0;

  task automatic wait_armed(input real tmax, output bit seen);
    seen = 0;
    fork
      begin
        wait (DONE === 1'b0 || TRIM_OK === 1'b1 || TRIM_ERR === 1'b1);
        seen = 1;
      end
      #(tmax);
    join_any
    disable fork;
    #0.1;
  endtask

  task automatic wait_armed_plain(input real tmax, output bit seen);
    seen = 0;
    fork
      begin
        wait (DONE === 1'b0 && RST === 1'b0);
        seen = 1;
      end
      #(tmax);
    join_any
    disable fork;
    #0.1;
  endtask

  task automatic trim_run(input integer abort_at, input integer abort_kind);
    bit     seen;
    integer k, n;
    trim_pulses = 0;
    for (k = 0; k < 16; k++) trim_trials[k] = -1;
    cycles(1);
    TRIM = 1'b1;
    // the last trim's verdict stands until this one starts
    fork
      begin
        wait (DONE === 1'b1 && TRIM_OK === 1'b0 && TRIM_ERR === 1'b0);
        seen = 1;
      end
      begin
        #(500 * tclk);
        seen = 0;
      end
    join_any
    disable fork;
    check(seen, "trim started: DONE high, TRIM_OK and TRIM_ERR low");
    if (!seen) return;
    for (k = 0; k < 16; k++) begin
      if (k == abort_at && abort_kind != 1 && abort_kind != 3) begin
        if (k % 2 == 0) begin
          cycles(5);
          check(DONE === 1'b1 && RST === 1'b1, "settling before the pulse");
        end
        case (abort_kind)
          2: begin
            RST_N = 1'b0;
            #0.01;
            check_reset_outputs("right after RST_N fell in a trim's settle");
            return;
          end
          4: TRIM = 1'b0;
          5: begin
            CODE_WR = 1'b1;
            cycles(1);
            CODE_WR = 1'b0;
          end
          6: begin
            START = 1'b1;
            cycles(1);
            START = 1'b0;
          end
          default: ;
        endcase
      end
      wait_armed(60 * tclk, seen);
      check(seen, $sformatf("armed or over before trim pulse %0d", k));
      if (!seen || TRIM_OK === 1'b1 || TRIM_ERR === 1'b1) return;
      check(RST === 1'b0 && CLR === 1'b0 && TSEL === 1'b1 && OVF === 1'b0 && ERR === 1'b0,
            $sformatf("armed with TSEL high, flags clear, for trim pulse %0d", k));
      if (k % 2 == 0)
        check($realtime - t_trial_edge > 29 * tclk, $sformatf(
              "trim pulse %0d %0.1f clock cycles after the trial code changed, expected 30",
              k, ($realtime - t_trial_edge) / tclk));
      trim_trials[k] = TRIAL;
      n = model_count(shrink_code, k % 2 == 0);
      ring_n = n;
      ring_t = 6.6;
      ring_w = (model_kind == 2) ? 6.6 : 1.0;
      #(7.3);
      hit();
      trim_pulses++;
      if (k == abort_at && abort_kind == 1) begin
        #(150.0);
        check(DONE === 1'b0, "ring running when RST_N falls");
        RST_N = 1'b0;
        #0.01;
        check_reset_outputs("right after RST_N fell in a trim's run");
        return;
      end
      if (k == abort_at && abort_kind == 3) begin
        #(150.0);
        TRIM = 1'b0;
      end
      wait_done((n < 0 ? 400 : n) * ring_t + 100 * tclk, seen);
      check(seen, $sformatf("DONE after trim pulse %0d", k));
      if (!seen) return;
      if (model_kind != 2) check_end(n >= 0 && n < 320);
      if (model_kind == 2)
        check(ERR === 1'b1 && COUNT === 10'd1, "ERR with the ring full");
      else if (n >= 0 && n < 320)
        check(COUNT === n[9:0] && OVF === (n > 300) && ERR === 1'b0, $sformatf(
              "trim pulse %0d: COUNT %0d OVF %b ERR %b, expected %0d", k, COUNT, OVF, ERR, n));
      else
        check(OVF === 1'b1 && COUNT >= 320, "OVF at the early end in a trim");
    end
    check(0, "the trim never ended");
  endtask

  // Checks a trim that ended: pulses sent, trial codes (six, the first in the top bits), verdict
  // and the LOADs it gave.
  task automatic trim_verdict(input integer n_pulses, input logic [29:0] trials, input bit ok,
                              input integer l_trial, input integer l_input, input integer kept);
    integer k;
    #(2 * tclk);
    check(trim_pulses == n_pulses, $sformatf("%0d trim pulses, expected %0d", trim_pulses,
                                             n_pulses));
    for (k = 0; k < n_pulses; k++)
      check(trim_trials[k] == trials[29 - 5 * (k / 2) -: 5], $sformatf(
            "trim pulse %0d at code %0d, expected %0d", k, trim_trials[k],
            trials[29 - 5 * (k / 2) -: 5]));
    check(TRIM_OK === ok && TRIM_ERR === !ok, $sformatf("TRIM_OK %b TRIM_ERR %b, expected %b %b",
                                                        TRIM_OK, TRIM_ERR, ok, !ok));
    check(DONE === 1'b1, "DONE high at the trim's end");
    check(loads_trial - l_trial == ok, $sformatf("%0d LOAD pulses with TSEL high, expected %0d",
                                                 loads_trial - l_trial, ok));
    check(loads_input == l_input, "no LOAD with TSEL low in the trim");
    if (ok) check($rtoi(load_width / tclk + 0.5) == 1, "the trim's LOAD one clock wide");
    check(code_kept == kept, $sformatf("latched code %0d, expected %0d", code_kept, kept));
    check(TSEL === 1'b1, "TSEL high while TRIM is high");
    if (ok) check(TRIAL === kept[4:0], "TRIAL is the code found");
  endtask

  // TRIM dropped after a trim: TSEL and TRIAL low, the latched code on the shrink leg, verdict kept
  task automatic trim_release(input bit ok, input integer kept);
    integer g0, l0;
    l0 = loads_trial + loads_input;
    cycles(8);  // a flush after a ring full
    g0 = gclk_edges;
    #(20 * tclk);
    check(gclk_edges == g0, "ctrl clock gated with the trim over and TRIM high");
    TRIM = 1'b0;
    cycles(4);
    check(TSEL === 1'b0 && TRIAL === 5'd0, "TSEL and TRIAL low once TRIM is low");
    check(TRIM_OK === ok && TRIM_ERR === !ok, "trim verdict kept after TRIM falls");
    check(shrink_code == kept, "the shrink leg on the latched code");
    check(loads_trial + loads_input == l0, "no LOAD when TRIM falls");
    g0 = gclk_edges;
    #(20 * tclk);
    check(gclk_edges == g0, "ctrl clock gated after the trim");
  endtask

  // ---- cases ------------------------------------------------------------------------------------
  initial begin : main
    bit     seen;
    integer g0, l0, l1;

    #0.3;

    // ---- arming and normal conversions
    case_name = "late hit";
    power_up(4.7);
    conversion(1500.0, 100, 6.6, 1.0, 1'b0);

    case_name = "early hit";
    power_up(4.7);
    conversion(1.0, 57, 7.0, 1.0, 1'b0);

    case_name = "START re-arm";
    do_start(1);
    conversion(30.0, 42, 6.6, 1.0, 1'b0);
    do_start(6);
    conversion(200.0, 5, 6.6, 1.0, 1'b0);

    case_name = "late hit after START";
    do_start(1);
    conversion(2500.0, 64, 6.6, 1.0, 1'b0);

    // START held through a whole conversion, released in idle (clock gated)
    case_name = "long START";
    cycles(1);
    START = 1'b1;
    cycles(6);
    ring_n = 3;
    ring_t = 6.6;
    ring_w = 1.0;
    hit();
    wait_done(300.0, seen);
    run_watch = 0;
    check(seen && COUNT === 10'd3, "conversion with START held high");
    cycles(10);
    START = 1'b0;
    cycles(10);
    do_start(1);
    conversion(20.0, 8, 6.6, 1.0, 1'b0);

    // Watchdog held low until FIRED
    case_name = "watchdog idle before FIRED";
    wd_free = 0;
    power_up(4.7);
    conversion(300.0, 90, 6.6, 1.0, 1'b0);
    do_start(1);
    conversion(3.0, 2, 6.6, 1.0, 1'b0);
    wd_free = 1;

    // The ctrl must not rely on the restart's speed: DONE_RAW still high 12 ns after FIRED
    case_name = "slow watchdog restart";
    power_up(4.7);
    wd_fall = 12.0;
    conversion(300.0, 40, 9.0, 1.0, 1'b0);
    wd_fall = 0.1;

    // An expiry from arming that races FIRED: DONE_RAW high from 0.05 to 0.1 ns after FIRED
    case_name = "watchdog expiry at FIRED";
    wd_free = 0;
    power_up(4.7);
    DONE_RAW <= #0.25 1'b1;
    DONE_RAW <= #0.30 1'b0;
    conversion(0.0, 70, 6.6, 1.0, 1'b0);
    wd_free = 1;

    // ---- no hit, no pass
    case_name = "no hit";
    power_up(4.7);
    ring_n = 0;
    #(3000.0);
    check(DONE_RAW === 1'b1, "bench: watchdog expired while armed");
    check(DONE === 1'b0, "no DONE without a hit");
    check(COUNT === 10'd0, "count 0 without a hit");

    // FIRED with no pass: the watchdog restarted by FIRED expires
    case_name = "FIRED without a pass";
    do_start(1);
    ring_n = 0;
    ring_t = 6.6;
    ring_w = 1.0;
    #(20.0);
    hit();
    wait_done(40 * tclk, seen);
    check(seen, "DONE after FIRED without a pass");
    if (seen) begin
      check_end(1);
      check(ERR === 1'b1 && OVF === 1'b0, "ERR (not OVF) without a pass");
      check(COUNT === 10'd0, "count 0 without a pass");
      check(CLR === 1'b0, "CLR low after FIRED without a pass");
    end
    do_start(1);
    conversion(20.0, 3, 6.6, 1.0, 1'b0);

    case_name = "FIRED without a pass, 5.5 ns loop";
    wd_free = 0;
    do_start(1);
    ring_n = 0;
    ring_t = 5.5;
    #(7.0);
    hit();
    wait_done(40 * tclk, seen);
    check(seen && ERR === 1'b1 && COUNT === 10'd0, "DONE and ERR, count 0");
    if (seen) check_end(1);
    wd_free = 1;

    // ---- clock gate: running while armed, stopped in idle
    case_name = "clock gate";
    do_start(1);
    g0 = gclk_edges;
    #(20 * tclk);
    check(gclk_edges - g0 >= 19, "ctrl clock runs while armed");
    conversion(10.0, 3, 6.6, 1.0, 1'b0);
    #(4 * tclk);
    g0 = gclk_edges;
    #(50 * tclk);
    check(gclk_edges == g0, $sformatf("ctrl clock gated in idle DONE (%0d edges)", gclk_edges - g0));

    // ---- CODE_WR: one LOAD pulse of one clock, in idle (gated clock) and while armed
    case_name = "CODE_WR";
    l0 = load_pulses;
    cycles(1);
    CODE_WR = 1'b1;
    cycles(1);
    CODE_WR = 1'b0;
    cycles(4);
    check(load_pulses - l0 == 1, $sformatf("%0d LOAD pulses in idle, expected 1", load_pulses - l0));
    check($rtoi(load_width / tclk + 0.5) == 1, "LOAD one clock wide");
    check(DONE === 1'b1, "DONE kept across CODE_WR");
    g0 = gclk_edges;
    #(20 * tclk);
    check(gclk_edges == g0, "ctrl clock gated again after LOAD");
    l0 = load_pulses;
    cycles(1);
    CODE_WR = 1'b1;
    cycles(1);
    CODE_WR = 1'b0;
    cycles(3);
    CODE_WR = 1'b1;
    cycles(5);
    CODE_WR = 1'b0;
    cycles(4);
    CODE_WR = 1'b1;
    cycles(1);
    CODE_WR = 1'b0;
    cycles(4);
    check(load_pulses - l0 == 3, $sformatf("%0d LOAD pulses for three writes, expected 3",
                                           load_pulses - l0));
    do_start(1);
    l0 = load_pulses;
    CODE_WR = 1'b1;
    cycles(3);
    CODE_WR = 1'b0;
    cycles(4);
    check(load_pulses - l0 == 1, $sformatf("%0d LOAD pulses while armed, expected 1",
                                           load_pulses - l0));
    check($rtoi(load_width / tclk + 0.5) == 1, "LOAD one clock wide while armed");

    // CODE_WR during wake: kept, loaded once woken
    case_name = "CODE_WR in wake";
    watch_x = 0;
    RST_N = 1'b0;
    #(3 * tclk);
    @(negedge CLK);
    RST_N = 1'b1;
    l0 = load_pulses;
    cycles(3);
    CODE_WR = 1'b1;
    cycles(1);
    CODE_WR = 1'b0;
    cycles(5);
    check(load_pulses == l0, "no LOAD while waking");
    wait (RST === 1'b0);
    cycles(4);
    check(load_pulses - l0 == 1, $sformatf("%0d LOAD pulses after wake, expected 1",
                                           load_pulses - l0));
    watch_x = 1;

    // ---- START while the ring runs (clock stopped): re-arm, no DONE
    case_name = "START in the run";
    do_start(1);
    ring_n = 200;
    ring_t = 6.6;
    ring_w = 1.0;
    hit();
    #(400.0);
    check(DONE === 1'b0, "no DONE while the ring runs");
    run_watch = 0;
    do_start(1);
    check(PASS === 1'b0, "ring cleared by the re-arm");
    conversion(20.0, 11, 6.6, 1.0, 1'b0);

    // ---- ring full: PASS high for good, ERR and a 4-cycle flush
    case_name = "ring full";
    power_up(4.7);
    ring_n = 1;
    ring_t = 6.6;
    ring_w = 6.6;
    hit();
    wait_done(100 * tclk, seen);
    check(seen, "DONE rises with the ring full");
    if (seen) check_end(1);
    check(ERR === 1'b1 && OVF === 1'b0, "ERR at DONE with PASS high");
    check(CLR === 1'b1, "CLR held at DONE with PASS high");
    check(COUNT === 10'd1, $sformatf("COUNT %0d with the ring full, expected 1", COUNT));
    wait (CLR === 1'b0);
    #0.1;
    cycles(1);
    check($rtoi(clr_width / tclk + 0.5) == 4,
          $sformatf("flush CLR %0.2f clock cycles, expected 4", clr_width / tclk));
    check(PASS === 1'b0, "flush clears the ring");
    check(DONE === 1'b1 && ERR === 1'b1 && OVF === 1'b0, "DONE and ERR kept after the flush");
    check(COUNT === 10'd1, "COUNT kept across the flush");
    do_start(1);
    conversion(50.0, 77, 6.6, 1.0, 1'b0);

    // Missing CLK edge at the former: INJ never falls, PASS high for good
    case_name = "missing CLK edge";
    power_up(3.5);
    ring_n = 1;
    ring_t = 6.6;
    ring_w = 1.0e6;
    hit();
    wait_done(100 * tclk, seen);
    check(seen && ERR === 1'b1, "ERR when the former's pulse never ends");
    if (seen) check_end(1);
    #(10 * tclk);
    check(PASS === 1'b0 && CLR === 1'b0, "ring flushed, CLR released");

    // ---- counts around full scale
    case_name = "count 300";
    power_up(4.7);
    conversion(20.0, 300, 5.5, 1.0, 1'b0);
    case_name = "count 301";
    do_start(1);
    conversion(20.0, 301, 5.5, 1.0, 1'b1);
    case_name = "count 310";
    do_start(1);
    conversion(20.0, 310, 6.6, 1.0, 1'b1);
    case_name = "count 318";
    do_start(1);
    conversion(20.0, 318, 5.5, 1.0, 1'b1);
    case_name = "after OVF";
    do_start(1);
    conversion(20.0, 12, 6.6, 1.0, 1'b0);

    // ---- a ring that never stops: early end at 320, DONE, OVF and CLR held until START
    case_name = "endless pulse";
    for (int i = 0; i < 2; i++) begin
      power_up(i == 0 ? 4.7 : 3.5);
      ring_n = -1;
      ring_t = (i == 0) ? 5.5 : 9.0;
      ring_w = 1.0;
      hit();
      wait_done(400 * ring_t + 100 * tclk, seen);
      check(seen, "DONE rises on an endless pulse");
      if (seen) begin
        check_end(0);
        check(OVF === 1'b1 && ERR === 1'b0, "OVF (not ERR) on an endless pulse");
        check(CLR === 1'b1, "CLR high at the early end");
        check(COUNT >= 320 && COUNT <= 330 && COUNT <= passes_sent && COUNT + 1 >= passes_sent,
              $sformatf("early end at COUNT %0d after %0d passes", COUNT, passes_sent));
        l0 = COUNT;
        #(100 * tclk);
        check(CLR === 1'b1 && DONE === 1'b1 && OVF === 1'b1, "CLR, DONE and OVF held until START");
        check(PASS === 1'b0 && COUNT === l0[9:0], "ring stopped and COUNT kept");
      end
      do_start(1);
      conversion(20.0, 33, 6.6, 1.0, 1'b0);
    end

    // ---- slow loop (9 ns) and fast loop (5.5 ns) at the fastest and slowest CLK
    case_name = "9 ns loop, CLK 3.5 ns";
    power_up(3.5);
    conversion(200.0, 250, 9.0, 1.0, 1'b0);
    do_start(1);
    conversion(7.3, 4, 9.0, 1.0, 1'b0);
    case_name = "9 ns loop, CLK 4.7 ns";
    power_up(4.7);
    conversion(200.0, 250, 9.0, 1.0, 1'b0);
    do_start(1);
    conversion(3.1, 9, 9.0, 1.0, 1'b0);
    case_name = "5.5 ns loop, CLK 3.5 ns";
    power_up(3.5);
    conversion(100.0, 123, 5.5, 1.0, 1'b0);
    case_name = "5.5 ns loop, CLK 4.7 ns";
    power_up(4.7);
    conversion(100.0, 123, 5.5, 1.0, 1'b0);
    do_start(1);
    conversion(11.0, 1, 5.5, 1.0, 1'b0);

    // ---- reset synchroniser: release just before and just after a CLK edge, a glitch in wake
    case_name = "RST_N released before a CLK edge";
    reset_hold(4.7);
    release_reset(tclk / 2 - 0.05);
    wake();
    conversion(20.0, 6, 6.6, 1.0, 1'b0);
    case_name = "RST_N released after a CLK edge";
    reset_hold(4.7);
    release_reset(tclk / 2 + 0.05);
    wake();
    conversion(20.0, 6, 6.6, 1.0, 1'b0);
    case_name = "RST_N glitch in wake";
    reset_hold(4.7);
    release_reset(tclk / 4);
    cycles(12);
    watch_x = 0;
    RST_N = 1'b0;
    #0.01;
    check_reset_outputs("right after RST_N fell in wake");
    #(1.0);
    release_reset(tclk / 4);
    wake();
    conversion(20.0, 9, 6.6, 1.0, 1'b0);

    // ---- START during wake: ignored, in the synchroniser's cycles and later
    case_name = "START in wake";
    reset_hold(4.7);
    release_reset(tclk / 4);
    fork
      wake();
      begin
        cycles(1);
        START = 1'b1;
        cycles(1);
        START = 1'b0;
        cycles(10);
        START = 1'b1;
        cycles(2);
        START = 1'b0;
        cycles(12);
        START = 1'b1;  // held across the end of the wake
      end
    join
    cycles(10);
    START = 1'b0;
    check(RST === 1'b0 && CLR === 1'b0, "armed after START in wake");
    conversion(20.0, 14, 6.6, 1.0, 1'b0);

    // ---- START while the ring runs: RST within 3 clock cycles although the clock was stopped
    case_name = "START in the run, prompt";
    do_start(1);
    ring_n = 150;
    ring_t = 6.6;
    ring_w = 1.0;
    hit();
    #(300.0);
    run_watch = 0;
    check(DONE === 1'b0 && RST === 1'b0, "ring running");
    cycles(1);
    g0 = gclk_edges;
    START = 1'b1;
    fork
      begin
        wait (RST === 1'b1);
        seen = 1;
      end
      begin
        #(3 * tclk);
        seen = 0;
      end
    join_any
    disable fork;
    check(seen, "START in the run raises RST within 3 clock cycles");
    cycles(1);
    START = 1'b0;
    cycles(4);
    check(PASS === 1'b0 && RST === 1'b0 && CLR === 1'b0 && DONE === 1'b0, "re-armed, ring cleared");
    conversion(20.0, 19, 6.6, 1.0, 1'b0);

    // ---- RST_N low while the ring runs (clock stopped): every output reset at once
    case_name = "RST_N low in the run";
    do_start(1);
    ring_n = 150;
    ring_t = 6.6;
    ring_w = 1.0;
    hit();
    #(400.0);
    run_watch = 0;
    check(DONE === 1'b0, "ring running");
    watch_x = 0;
    RST_N = 1'b0;
    #0.01;
    count_unknown("right after RST_N fell in the run");
    check_reset_outputs("right after RST_N fell in the run");
    #(2.0);
    check(PASS === 1'b0 && FIRED === 1'b0, "ring and former cleared");
    power_up(4.7);
    conversion(20.0, 21, 6.6, 1.0, 1'b0);

    // ---- a one-sample glitch of the count >= 320 decode is not an early end
    case_name = "320 decode glitch";
    do_start(1);
    cycles(3);
    @(posedge CLK);
    #(tclk - 0.5);
`ifdef GATE_LEVEL
    force dut.\u_ctrl.ge320_raw = 1'b1;
    #(1.0);
    release dut.\u_ctrl.ge320_raw ;
`else
    force dut.u_ctrl.ge320_raw = 1'b1;
    #(1.0);
    release dut.u_ctrl.ge320_raw;
`endif
    cycles(6);
    check(DONE === 1'b0 && OVF === 1'b0 && CLR === 1'b0, "no early end on one sample of 320");
    conversion(20.0, 8, 6.6, 1.0, 1'b0);

    // ---- passes while armed before FIRED (R16): ERR
    case_name = "stray passes then a conversion";
    do_start(1);
    #(20.0);
    stray_passes(5, 6.6);
    cycles(4);
    check(ERR === 1'b1 && DONE === 1'b0, "ERR while armed after stray passes");
    ring_n = 40;
    hit();
    wait_done(40 * 6.6 + 60 * tclk, seen);
    check(seen, "DONE after stray passes and a conversion");
    if (seen) check_end(1);
    check(ERR === 1'b1 && OVF === 1'b0 && COUNT === 10'd45, $sformatf(
          "ERR %b OVF %b COUNT %0d, expected 1 0 45", ERR, OVF, COUNT));
    do_start(1);
    check(ERR === 1'b0, "START clears the stray ERR");
    conversion(20.0, 40, 6.6, 1.0, 1'b0);

    case_name = "stray passes, no hit";
    do_start(1);
    #(20.0);
    stray_passes(340, 6.6);
    wait_done(100 * tclk, seen);
    check(seen && DONE === 1'b1 && OVF === 1'b1 && ERR === 1'b1 && CLR === 1'b1, $sformatf(
          "early end while armed: DONE %b OVF %b ERR %b CLR %b", DONE, OVF, ERR, CLR));
    check(COUNT >= 320 && COUNT <= 325, $sformatf("early end while armed at COUNT %0d", COUNT));
    do_start(1);
    conversion(20.0, 7, 6.6, 1.0, 1'b0);

    // A stray pass just before the hit: the synchronisers see FIRED first, the first-pass flop
    // does not (R15, R16)
    case_name = "stray pass at the hit, no pass after";
    do_start(1);
    #(20.0);
    ring_n = 0;
    PASS = 1'b1;
    #(0.3) PASS = 1'b0;
    #(0.2);
    hit();
    wait_done(40 * tclk, seen);
    check(seen && ERR === 1'b1 && COUNT === 10'd1, $sformatf(
          "DONE %b ERR %b COUNT %0d, expected 1 1 1", seen, ERR, COUNT));
    if (seen) check_end(1);
    case_name = "stray pass at the hit, passes after";
    do_start(1);
    #(20.0);
    ring_n = 10;
    PASS = 1'b1;
    #(0.3) PASS = 1'b0;
    #(0.2);
    hit();
    wait_done(10 * 6.6 + 40 * tclk, seen);
    check(seen && ERR === 1'b1 && COUNT === 10'd11, $sformatf(
          "DONE %b ERR %b COUNT %0d, expected 1 1 11", seen, ERR, COUNT));
    if (seen) check_end(1);
    do_start(1);
    conversion(20.0, 10, 6.6, 1.0, 1'b0);

    // ---- trim that lands: a = 40 - code ps. Trials 16 (D 84), 8 (63), 12 (71), 14 (77), 15 (80:
    // a = 25 ps exactly, bit not kept), check at 14 (D 77)
    case_name = "trim lands";
    power_up(4.7);
    code_kept  = 5'd3;
    model_kind = 0;
    model_a0   = 40;
    l0         = loads_trial;
    l1         = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15, 5'd14}, 1'b1, l0, l1, 14);
    trim_release(1'b1, 14);
    do_start(1);
    check(TRIM_OK === 1'b1, "TRIM_OK kept across START");
    conversion(20.0, 33, 6.6, 1.0, 1'b0);

    // D set directly: 60 + code. Trials 16 (76), 24 (84), 20 (80), 18 (78), 19 (79); check 19
    case_name = "trim lands, D = 60 + code";
    do_start(1);
    model_kind    = 1;
    model_d0      = 60;
    model_d_slope = 1;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd24, 5'd20, 5'd18, 5'd19, 5'd19}, 1'b1, l0, l1, 19);
    trim_release(1'b1, 19);

    // Window edges: D 72 and 90 land, 71 and 91 do not
    case_name = "trim at D 72";
    model_d0      = 41;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd24, 5'd28, 5'd30, 5'd31, 5'd31}, 1'b1, l0, l1, 31);
    trim_release(1'b1, 31);
    case_name = "trim at D 71";
    code_kept     = 5'd7;
    model_d0      = 40;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd24, 5'd28, 5'd30, 5'd31, 5'd31}, 1'b0, l0, l1, 7);
    trim_release(1'b0, 7);
    case_name = "trim at D 90";
    model_d0      = 90;
    model_d_slope = 0;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd4, 5'd2, 5'd1, 5'd0}, 1'b1, l0, l1, 0);
    trim_release(1'b1, 0);
    case_name = "trim at D 91";
    code_kept     = 5'd7;
    model_d0      = 91;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd4, 5'd2, 5'd1, 5'd0}, 1'b0, l0, l1, 7);
    trim_release(1'b0, 7);

    // a never reaches the window: a = 45 - code / 2 has no code with D >= 72 (code 31: D 68)
    case_name = "trim never in the window";
    code_kept     = 5'd9;
    model_kind    = 1;
    model_d0      = 37;
    model_d_slope = 1;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd24, 5'd28, 5'd30, 5'd31, 5'd31}, 1'b0, l0, l1, 9);
    trim_release(1'b0, 9);

    // N' = N at the first trial: stop there
    case_name = "trim with N' = N";
    model_d0      = 0;
    model_d_slope = 0;
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(2, {5'd16, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0}, 1'b0, l0, l1, 9);
    trim_release(1'b0, 9);
    case_name = "trim with N' > N at the third trial";
    model_d0      = 100;
    model_d_slope = -5;  // D: 20 at 16, -20 at 24 (N' = 220)
    l0            = loads_trial;
    l1            = loads_input;
    trim_run(-1, 0);
    trim_verdict(4, {5'd16, 5'd24, 5'd0, 5'd0, 5'd0, 5'd0}, 1'b0, l0, l1, 9);
    trim_release(1'b0, 9);

    // Flags in a trial. A count over 300 means a too small: the bit is dropped and the search goes
    // on. a = 30 - code: OVF at 16 (a 14 ps), then 8 (D 91), 4 (D 77, kept), 6 (D 84), 5 (D 80);
    // the check at 4 lands.
    case_name = "trim with OVF in a search step";
    model_kind = 0;
    model_a0   = 30;
    l0         = loads_trial;
    l1         = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd4, 5'd6, 5'd5, 5'd4}, 1'b1, l0, l1, 4);
    trim_release(1'b1, 4);
    // a = 16 - code: the pulse never dies at 16 (the early end at 320 gives OVF), OVF at 8, 4 and
    // 2, D 133 at 1, so the check at 0 (D 126) is outside the window
    case_name = "trim with a pulse that never dies";
    code_kept  = 5'd9;
    model_a0   = 16;
    l0         = loads_trial;
    l1         = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd4, 5'd2, 5'd1, 5'd0}, 1'b0, l0, l1, 9);
    trim_release(1'b0, 9);
    do_start(1);
    conversion(20.0, 25, 6.6, 1.0, 1'b0);
    // OVF in the check itself: with a = -code the pulse never dies at any code, so every bit is
    // dropped and the check at 0 ends early at 320 with OVF
    case_name = "trim with OVF in the check";
    model_a0   = 0;
    l0         = loads_trial;
    l1         = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd4, 5'd2, 5'd1, 5'd0}, 1'b0, l0, l1, 9);
    check(CLR === 1'b1, "CLR held after the early end");
    trim_release(1'b0, 9);
    do_start(1);
    conversion(20.0, 25, 6.6, 1.0, 1'b0);
    // OVF in the check with D in the window: the count is not valid, so the trim fails
    case_name = "trim with OVF in the check and D 80";
    model_kind = 3;
    l0         = loads_trial;
    l1         = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd4, 5'd2, 5'd1, 5'd0}, 1'b0, l0, l1, 9);
    trim_release(1'b0, 9);
    do_start(1);
    conversion(20.0, 25, 6.6, 1.0, 1'b0);
    case_name = "trim with the ring full";
    model_kind = 2;
    l0         = loads_trial;
    l1         = loads_input;
    trim_run(-1, 0);
    trim_verdict(1, {5'd16, 5'd0, 5'd0, 5'd0, 5'd0, 5'd0}, 1'b0, l0, l1, 9);
    trim_release(1'b0, 9);
    do_start(1);
    conversion(20.0, 26, 6.6, 1.0, 1'b0);

    // ---- EN (RST_N) dropped in a trim: no LOAD, the latched code kept and back on the shrink leg
    case_name = "RST_N low in a trim's run";
    model_kind = 0;
    model_a0   = 40;
    l0         = loads_trial + loads_input;
    trim_run(4, 1);
    check(loads_trial + loads_input == l0, "no LOAD when RST_N falls in a trim");
    check(code_kept == 9 && shrink_code == 9, "latched code kept, back on the shrink leg");
    power_up(4.7);
    check(code_kept == 9 && loads_trial + loads_input == l0, "no LOAD after the wake");
    case_name = "RST_N low in a trim's settle";
    trim_run(6, 2);
    check(loads_trial + loads_input == l0, "no LOAD when RST_N falls in a trim's settle");
    check(code_kept == 9 && shrink_code == 9, "latched code kept, back on the shrink leg");
    power_up(4.7);
    conversion(20.0, 27, 6.6, 1.0, 1'b0);

    // ---- TRIM dropped in a trim: TRIM_ERR, no LOAD
    case_name = "TRIM low in a trim's run";
    l0 = loads_trial + loads_input;
    trim_run(3, 3);
    #(2 * tclk);
    check(TRIM_ERR === 1'b1 && TRIM_OK === 1'b0 && TSEL === 1'b0 && TRIAL === 5'd0,
          "TRIM low in the run: TRIM_ERR, TSEL and TRIAL low");
    check(DONE === 1'b1 && trim_pulses == 4, "the conversion in hand ends, no more");
    check(loads_trial + loads_input == l0 && code_kept == 9, "no LOAD, code kept");
    do_start(1);
    conversion(20.0, 28, 6.6, 1.0, 1'b0);
    case_name = "TRIM low in a trim's settle";
    trim_run(2, 4);
    #(2 * tclk);
    check(TRIM_ERR === 1'b1 && TSEL === 1'b0 && trim_pulses == 2, "TRIM low in the settle: TRIM_ERR");
    wait_armed_plain(40 * tclk, seen);
    check(seen && RST === 1'b0 && CLR === 1'b0, "armed after the abort, the re-arm in hand ended");
    check(loads_trial + loads_input == l0 && code_kept == 9, "no LOAD, code kept");
    conversion(20.0, 29, 6.6, 1.0, 1'b0);

    // ---- CODE_WR and START in a trim: neither is taken
    case_name = "CODE_WR and START in a trim";
    do_start(1);
    CODE_IN = 5'd22;
    l0      = loads_trial;
    l1      = loads_input;
    trim_run(2, 5);
    trim_verdict(12, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15, 5'd14}, 1'b1, l0, l1, 14);
    trim_release(1'b1, 14);
    do_start(1);
    l0 = loads_trial;
    l1 = loads_input;
    trim_run(4, 6);
    trim_verdict(12, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15, 5'd14}, 1'b1, l0, l1, 14);
    trim_release(1'b1, 14);
    // TRIM rising while a write's LOAD is high: loaded with TSEL low, TSEL high only after LOAD
    // falls
    case_name = "CODE_WR then TRIM";
    code_kept = 5'd2;
    l0        = loads_trial;
    l1        = loads_input;
    cycles(1);
    CODE_WR = 1'b1;
    cycles(1);
    check(LOAD === 1'b1, "LOAD high one clock after CODE_WR");
    TRIM    = 1'b1;
    CODE_WR = 1'b0;
    trim_run(-1, 0);
    check(loads_input - l1 == 1, "the write before the trim loaded once");
    trim_verdict(12, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15, 5'd14}, 1'b1, l0, l1 + 1, 14);
    trim_release(1'b1, 14);
    CODE_IN = 5'd0;

    // TRIM dropped while the trim's LOAD is high: LOAD ends first, then TSEL falls
    case_name = "TRIM low with LOAD high";
    do_start(1);
    code_kept = 5'd2;
    l0        = loads_trial;
    l1        = loads_input;
    fork
      trim_run(-1, 0);
      begin
        wait (LOAD === 1'b1 && TSEL === 1'b1);
        #(tclk / 4);
        TRIM = 1'b0;
      end
    join
    cycles(4);
    check(loads_trial - l0 == 1 && loads_input == l1 && code_kept == 14, $sformatf(
          "%0d LOADs with TSEL high, %0d low, code %0d: expected 1, 0, 14", loads_trial - l0,
          loads_input - l1, code_kept));
    check(TRIM_OK === 1'b1 && TRIM_ERR === 1'b0 && TSEL === 1'b0, "trim landed, TSEL low");

    // ---- TRIM high through the wake: the trim starts once woken
    case_name = "TRIM held from power-up";
    reset_hold(4.7);
    TRIM = 1'b1;
    release_reset(tclk / 4);
    l0 = loads_trial;
    l1 = loads_input;
    trim_run(-1, 0);
    trim_verdict(12, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15, 5'd14}, 1'b1, l0, l1, 14);
    trim_release(1'b1, 14);
    do_start(1);
    conversion(20.0, 30, 6.6, 1.0, 1'b0);

    // ---- TRIM raised while the ring runs: the trim starts once the conversion is over
    case_name = "TRIM in a run";
    do_start(1);
    ring_n = 60;
    ring_t = 6.6;
    ring_w = 1.0;
    hit();
    #(100.0);
    l0 = loads_trial;
    l1 = loads_input;
    fork
      trim_run(-1, 0);
      begin
        wait_done(60 * 6.6 + 60 * tclk, seen);
        check(seen && COUNT === 10'd60 && ERR === 1'b0 && run_edges == 0,
              "conversion in hand ends undisturbed by TRIM");
      end
    join
    trim_verdict(12, {5'd16, 5'd8, 5'd12, 5'd14, 5'd15, 5'd14}, 1'b1, l0, l1, 14);
    trim_release(1'b1, 14);

    #(10 * tclk);
    $display("RESULT failures %0d unknown_outputs %0d gated_edges_per_conversion %0d", failures,
             unknown_outputs, edges_max);
    $finish;
  end

  // A hung bench is a failure, never a pass.
  initial begin
    #(2_000_000.0);
    failures++;
    $display("FAIL: [%s] bench timed out", case_name);
    $display("RESULT failures %0d unknown_outputs %0d gated_edges_per_conversion %0d", failures,
             unknown_outputs, edges_max);
    $finish;
  end

endmodule
