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

  // Reset with CLK period tp; checks for X or Z while RST_N is low, after its release and after
  // the wake; returns once armed.
  task automatic power_up(input real tp);
    real    t_rel, t_first, t_fall;
    integer n;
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
    @(negedge CLK);
    #(tclk / 4);
    RST_N = 1'b1;
    t_rel = $realtime;
    #0.01;
    count_unknown("right after the release of RST_N");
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
    check({TRIM_OK, TRIM_ERR, TSEL, TRIAL} === 8'd0, "trim outputs tied low");
    #(tclk / 4);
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

  // ---- cases ------------------------------------------------------------------------------------
  initial begin : main
    bit     seen;
    integer g0, l0;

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

    #(10 * tclk);
    $display("RESULT failures %0d unknown_outputs %0d gated_edges_per_conversion %0d", failures,
             unknown_outputs, edges_max);
    $finish;
  end

  // A hung bench is a failure, never a pass.
  initial begin
    #(200_000.0);
    failures++;
    $display("FAIL: [%s] bench timed out", case_name);
    $display("RESULT failures %0d unknown_outputs %0d gated_edges_per_conversion %0d", failures,
             unknown_outputs, edges_max);
    $finish;
  end

endmodule
