// Self-checking Icarus bench of the Gurtick logic (pass counter and controller) around a
// behavioural model of the analog side. Runs on the RTL (rtl/) or on the synthesised gate-level
// netlist with the kit's cell models (define GATE_LEVEL); the module under test is gurtick_logic
// either way.
//
// Analog model:
//   former  FIRED rises 0.2 ns after a hit taken while RST is low, and falls 1 ns after RST rises.
//   ring    after the hit, n PASS pulses one loop delay T apart (the first one T after the hit), each
//           w wide; w >= T means the ring is full: PASS rises at the first pass and stays high.
//           n < 0 is a pulse that never dies. CLR high stops the ring and holds PASS low.
//
// Prints "FAIL: ..." for each failed check and ends with one line
//   RESULT failures N unknown_outputs M
// where M counts output bits that are X or Z in the reset test (checked after each release of
// RST_N, after the wake sequence and throughout the run).
`timescale 1ns / 1ps

module tb_gurtick_logic;

  // ---- DUT --------------------------------------------------------------------------------------
  logic       CLK = 1'b0, RST_N = 1'b0, START = 1'b0, FIRED = 1'b0, PASS = 1'b0;
  logic       TRIM = 1'b0, CODE_WR = 1'b0;
  wire        RST, CLR, DONE, OVF, ERR, LOAD, TRIM_OK, TRIM_ERR, TSEL;
  wire  [9:0] COUNT;
  wire  [4:0] TRIAL;

  gurtick_logic dut (
      .CLK(CLK), .RST_N(RST_N), .START(START), .FIRED(FIRED), .PASS(PASS), .TRIM(TRIM),
      .CODE_WR(CODE_WR), .RST(RST), .CLR(CLR), .DONE(DONE), .OVF(OVF), .ERR(ERR), .LOAD(LOAD),
      .TRIM_OK(TRIM_OK), .TRIM_ERR(TRIM_ERR), .TSEL(TSEL), .COUNT(COUNT), .TRIAL(TRIAL)
  );

  wire [26:0] outs = {RST, CLR, DONE, OVF, ERR, LOAD, TRIM_OK, TRIM_ERR, TSEL, COUNT, TRIAL};

  // ---- bookkeeping ------------------------------------------------------------------------------
  integer failures = 0;
  integer unknown_outputs = 0;
  string  case_name = "init";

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

  // Any X or Z on an output while RST_N is high and settled is an unknown output too.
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

  // ---- analog model -----------------------------------------------------------------------------
  integer ring_n = 0;
  real    ring_t = 6.6, ring_w = 1.0, runt_w = 0.1;
  real    t_hit = 0.0, t_last_pass = 0.0;
  integer passes_sent = 0;
  event   hit_ev;

  always @(posedge RST) #1 FIRED = 1'b0;

  always @(hit_ev) begin : ring_proc
    integer k;
    if (RST !== 1'b0 || FIRED) disable ring_proc;  // former in reset, or already fired
    t_hit = $realtime;
    #0.2 FIRED = 1'b1;
    #(ring_t - 0.2);
    if (ring_w >= ring_t) begin  // ring full: the pulse fills the loop, PASS stays high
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
        if (ring_n > 0 && k == ring_n - 1 && runt_w > 0) begin  // a narrow last pass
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

  task automatic hit();
    passes_sent = 0;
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

  real t_clr_rise = 0.0, clr_width = 0.0, t_clr_fall = 0.0, t_rst_rise = 0.0, rst_width = 0.0;
  always @(posedge CLR) t_clr_rise = $realtime;
  always @(negedge CLR) begin
    t_clr_fall = $realtime;
    clr_width  = $realtime - t_clr_rise;
  end
  always @(posedge RST) t_rst_rise = $realtime;
  always @(negedge RST) rst_width = $realtime - t_rst_rise;

  real t_c2 = 0.0;  // last change of COUNT[2]
  always @(COUNT[2]) t_c2 = $realtime;

  integer max_count = 0;
  always @(COUNT) if (!$isunknown(COUNT) && COUNT > max_count) max_count = COUNT;

`ifdef GATE_LEVEL
  wire gclk = dut.\u_ctrl.gclk ;
`else
  wire gclk = dut.u_ctrl.gclk;
`endif
  integer gclk_edges = 0;
  always @(posedge gclk) gclk_edges++;

  // ---- sequences --------------------------------------------------------------------------------

  // Resets with CLK period tp, checks the outputs for X/Z after the release of RST_N and the wake
  // length, and returns once armed (RST low).
  task automatic power_up(input real tp);
    real    t_rel, t_first, t_fall;
    integer n;
    watch_x = 0;
    RST_N = 1'b0;
    START = 1'b0;
    CODE_WR = 1'b0;
    TRIM = 1'b0;
    ring_n = 0;
    #(3 * tclk);
    tclk = tp;
    #(3 * tclk);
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
    check(DONE === 1'b0 && OVF === 1'b0 && ERR === 1'b0 && LOAD === 1'b0,
          "flags low after wake");
    check(COUNT === 10'd0, "count 0 after wake");
    check({TRIM_OK, TRIM_ERR, TSEL, TRIAL} === 8'd0, "trim outputs tied low");
    #(tclk / 4);
  endtask

  // Waits for DONE up to tmax ns; returns 1 if it rose.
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
    #0.1;  // let the other outputs of the same clock edge settle (zero-delay gate models)
  endtask

  // One conversion: hit after `delay` ns, n passes of loop delay t, width w; checks DONE timing,
  // COUNT, OVF and ERR.
  task automatic conversion(input real delay, input integer n, input real t, input real w,
                            input bit exp_ovf);
    bit  seen;
    real latency, t_ref;
    ring_n = n;
    ring_t = t;
    ring_w = w;
    #(delay);
    check(DONE === 1'b0, "DONE low before the hit");
    hit();
    wait_done(n * t + 60 * tclk + 100, seen);
    check(seen, "DONE rises");
    if (seen) begin
      check(passes_sent == n, $sformatf("model sent %0d passes, expected %0d", passes_sent, n));
      check(t_done_rise > t_last_pass, $sformatf(
            "DONE %0.2f ns after the hit, before the last pass at %0.2f ns",
            t_done_rise - t_hit, t_last_pass - t_hit));
      latency = (t_done_rise - t_last_pass) / tclk;
      check(latency < 30.0, $sformatf("DONE %0.1f clock cycles after the last pass", latency));
      // DONE needs COUNT[2] still over 4 intervals of 4 clocks (16 cycles), counted from its last
      // change or from the first pass (the timer starts only then), plus 1 to 2 cycles of
      // synchroniser and 0 to 3 of divider phase: 17 to 21 cycles, 22 with a cycle of margin.
      t_ref = (t_c2 > t_hit + t) ? t_c2 : t_hit + t;
      latency = (t_done_rise - t_ref) / tclk;
      check(latency >= 17.0 && latency <= 22.0, $sformatf(
            "DONE %0.1f clock cycles after COUNT[2] last moved or the first pass, expected 17 to 22",
            latency));
      #(2 * tclk);
      check(COUNT === n[9:0], $sformatf("COUNT %0d, expected %0d", COUNT, n));
      check(OVF === exp_ovf, $sformatf("OVF %b, expected %b", OVF, exp_ovf));
      check(ERR === 1'b0, "ERR low");
      check(CLR === 1'b0 && RST === 1'b0, "RST and CLR low at a normal DONE");
    end
  endtask

  // Rising START for `len` clock cycles; checks the re-arm pulse: RST and CLR high for the 2 clock
  // cycles after the edge that takes START (CLR may already be high, held by an early end).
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

    // Late hit (R1): no DONE while waiting, right count afterwards.
    case_name = "late hit";
    power_up(4.7);
    conversion(1500.0, 100, 6.6, 1.0, 1'b0);

    // Hit right after arming.
    case_name = "early hit";
    power_up(4.7);
    conversion(1.0, 57, 7.0, 1.0, 1'b0);

    // Re-arm with START and convert again; a long START pulse re-arms once.
    case_name = "START re-arm";
    do_start(1);
    conversion(30.0, 42, 6.6, 1.0, 1'b0);
    do_start(6);
    conversion(200.0, 5, 6.6, 1.0, 1'b0);

    // START held high through a whole conversion and released in the idle state (clock gated):
    // the next START must still re-arm.
    case_name = "long START";
    cycles(1);
    START = 1'b1;
    cycles(6);
    ring_n = 3;
    ring_t = 6.6;
    ring_w = 1.0;
    hit();
    wait_done(300.0, seen);
    check(seen && COUNT === 10'd3, "conversion with START held high");
    cycles(10);
    START = 1'b0;
    cycles(10);
    do_start(1);
    conversion(20.0, 8, 6.6, 1.0, 1'b0);

    // No hit: no DONE.
    case_name = "no hit";
    power_up(4.7);
    ring_n = 0;
    #(3000.0);
    check(DONE === 1'b0, "no DONE without a hit");
    check(COUNT === 10'd0, "count 0 without a hit");

    // A hit whose pulse never reaches the counter (no pass): the done timer waits for the first
    // pass, so DONE stays low (FIRED alone does not start it).
    case_name = "hit without a pass";
    do_start(1);
    ring_n = 0;
    ring_t = 6.6;
    ring_w = 1.0;
    #(20.0);
    hit();
    #(2000.0);
    check(FIRED === 1'b1 && DONE === 1'b0, "no DONE after FIRED without a pass");
    do_start(1);

    // Clock gating: stopped in the idle DONE state, running while armed.
    case_name = "clock gate";
    g0 = gclk_edges;
    #(20 * tclk);
    check(gclk_edges - g0 >= 19, "ctrl clock runs while armed");
    conversion(10.0, 3, 6.6, 1.0, 1'b0);
    #(4 * tclk);
    g0 = gclk_edges;
    #(50 * tclk);
    check(gclk_edges == g0, $sformatf("ctrl clock gated in idle DONE (%0d edges)", gclk_edges - g0));

    // CODE_WR: one LOAD pulse of one clock, in the idle DONE state (gated clock) and while armed,
    // for a short and a long CODE_WR.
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

    // CODE_WR during wake: no LOAD while waking, one LOAD once woken.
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

    // Ring full (pulse width equal to the loop delay): PASS stuck high, ERR and a 4-cycle flush.
    case_name = "ring full";
    power_up(4.7);
    ring_n = 1;
    ring_t = 6.6;
    ring_w = 6.6;
    hit();
    wait_done(100 * tclk, seen);
    check(seen, "DONE rises with the ring full");
    check(ERR === 1'b1, "ERR at DONE with PASS high");
    check(CLR === 1'b1, "CLR held at DONE with PASS high");
    wait (CLR === 1'b0);
    #0.1;
    cycles(1);
    check($rtoi(clr_width / tclk + 0.5) == 4,
          $sformatf("flush CLR %0.2f clock cycles, expected 4", clr_width / tclk));
    check(PASS === 1'b0, "flush clears the ring");
    check(DONE === 1'b1 && ERR === 1'b1 && OVF === 1'b0, "DONE and ERR kept after the flush");
    check(COUNT === 10'd0, "count cleared by the flush");
    do_start(1);
    conversion(50.0, 77, 6.6, 1.0, 1'b0);

    // Missing CLK edge at the former: INJ never falls, PASS high for good: ERR.
    case_name = "missing CLK edge";
    power_up(3.5);
    ring_n = 1;
    ring_t = 6.6;
    ring_w = 1.0e6;
    hit();
    wait_done(100 * tclk, seen);
    check(seen && ERR === 1'b1, "ERR when the former's pulse never ends");
    #(10 * tclk);
    check(PASS === 1'b0 && CLR === 1'b0, "ring flushed, CLR released");

    // Counts around full scale.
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

    // A pulse that never dies: early end at 320 with DONE, OVF and CLR held until START.
    case_name = "endless pulse";
    power_up(4.7);
    ring_n = -1;
    ring_t = 5.5;
    ring_w = 1.0;
    max_count = 0;
    hit();
    wait_done(400 * 5.5 + 100 * tclk, seen);
    check(seen, "DONE rises on an endless pulse");
    check(OVF === 1'b1 && ERR === 1'b0, "OVF (not ERR) on an endless pulse");
    check(CLR === 1'b1, "CLR high at the early end");
    check(max_count >= 320 && max_count <= 330, $sformatf("early end at count %0d", max_count));
    #(100 * tclk);
    check(CLR === 1'b1 && DONE === 1'b1 && OVF === 1'b1, "CLR, DONE and OVF held until START");
    check(PASS === 1'b0 && COUNT === 10'd0, "ring stopped and count cleared");
    do_start(1);
    conversion(20.0, 33, 6.6, 1.0, 1'b0);

    // Slow loop (9 ns) at the fastest and slowest CLK; fast loop (5.5 ns) at both.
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
    $display("RESULT failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

  // Guard: a hung bench is a failure, never a pass.
  initial begin
    #(200_000.0);
    failures++;
    $display("FAIL: [%s] bench timed out", case_name);
    $display("RESULT failures %0d unknown_outputs %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
