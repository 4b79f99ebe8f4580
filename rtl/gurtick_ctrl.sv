// -------------------------------------------------------------------------------------------------
// gurtick_ctrl.sv: conversion controller with counter bits 1 to 9
// -------------------------------------------------------------------------------------------------
// Macro runs co-simulate this block: nothing it drives may change while the ring runs (an output
// emitted in a step that ngspice abandons is lost), so COUNT comes from a register loaded at DONE.
module gurtick_ctrl #(
    parameter int N_WAKE    = 32,  // RST_N release to RST low, the reset synchroniser included
    parameter int N_SETTLE  = 30,  // re-arm after a new trial code: the wake's bias settle time
    parameter int FLUSH_CYC = 4,
    parameter int REARM_CYC = 2
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       FIRED,
    input  logic       PASS,
    input  logic       DONE_RAW,
    input  logic       BIT0,
    input  logic       PASSED,
    input  logic       TRIM,
    input  logic       CODE_WR,
    output logic       RST,
    output logic       CLR,
    output logic       DONE,
    output logic       OVF,
    output logic       ERR,
    output logic       LOAD,
    output logic       TRIM_OK,
    output logic       TRIM_ERR,
    output logic       TSEL,
    output logic [9:0] COUNT,
    output logic [4:0] TRIAL
);

  typedef enum logic [2:0] {
    S_WAKE  = 3'd0,
    S_ARMED = 3'd1,
    S_RUN   = 3'd2,
    S_FLUSH = 3'd3,
    S_IDLE  = 3'd4,
    S_REARM = 3'd5
  } state_t;

  state_t     state;
  logic [4:0] timer;
  logic       ge320_d;
  logic       start_d, write_d, write_pending, settle_q, ended_q;
  logic       rst_q, clr_q, done_q, ovf_q, err_q, load_q;
  logic [9:0] count_q;

  // ---- reset synchroniser -----------------------------------------------------------------------
  // Asserted with RST_N, released on the second clock edge after it; every other flop resets from
  // reset_n. The clock runs in wake, so the release needs no clock gate term of its own.
  logic gclk, reset_s1, reset_n;

  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) begin
      reset_s1 <= 1'b0;
      reset_n  <= 1'b0;
    end else begin
      reset_s1 <= 1'b1;
      reset_n  <= reset_s1;
    end

  // ---- counter bits 1 to 9 ----------------------------------------------------------------------
  logic [9:1] bits;
  logic [9:0] count_raw;

  gurtick_count_back u_back (
      .BIT0(BIT0),
      .CLR (clr_q),
      .BITS(bits)
  );

  assign count_raw = {bits, BIT0};

  // Count >= 320 from the slow bits: 512, 256 + 128, 256 + 64. A ripple carry passes only through
  // values below the old count, so this never rises early; it may dip during the 511 to 512 carry.
  logic ge320_raw;
  assign ge320_raw = bits[9] | (bits[8] & bits[7]) | (bits[8] & bits[6]);

  // ---- watchdog expiry after FIRED --------------------------------------------------------------
  // DONE_RAW may already be high at the hit (a watchdog that ran out after arming), and its
  // restart by FIRED may be slow or may race an expiry: the end needs a rising edge of DONE_RAW
  // after FIRED (expired, held clear while FIRED is low) and DONE_RAW still high.
  logic expired, expired_clear_n, watchdog_end;
  assign expired_clear_n = FIRED & reset_n;

  always_ff @(posedge DONE_RAW or negedge expired_clear_n)
    if (!expired_clear_n) expired <= 1'b0;
    else                  expired <= 1'b1;

  assign watchdog_end = expired & DONE_RAW;

  // ---- first pass after FIRED -------------------------------------------------------------------
  // PASSED rises at the first pass since CLR; one that rose before FIRED (a stray pass) leaves this
  // flop clear, so a conversion with no pass of its own ends with ERR. Read at the end only: it
  // last moved at least a loop delay before DONE_RAW, and two synchroniser stages follow that.
  logic passed_after_fired;

  always_ff @(posedge PASSED or negedge expired_clear_n)
    if (!expired_clear_n) passed_after_fired <= 1'b0;
    else                  passed_after_fired <= 1'b1;

  // ---- clock gate -------------------------------------------------------------------------------
  // In RUN the clock is stopped until the watchdog expires or the count reaches 320; both terms
  // are asynchronous to CLK. Hazard: either may reach the gate's latch as CLK rises; the latch
  // then resolves within the high phase, and the first edges after a restart only feed the
  // synchronisers (no state flop changes on them), so a shortened edge does no harm.
  // TRIM rising or falling wakes the clock except while the ring runs: a trim starts, or ends, once
  // the conversion in progress is over.
  logic clk_en, waiting, running, trim_wake;
  logic trim_arm, trim_settle, trim_busy, trim_tsel, trim_load, trim_ready;
  assign waiting   = (state == S_RUN);
  assign running   = ((state != S_IDLE) | trim_busy) & ~waiting;
  assign trim_wake = (TRIM ^ trim_tsel) & ~waiting;
  assign clk_en    = running | (waiting & (watchdog_end | ge320_raw))
                   | START | start_d | CODE_WR | write_d | write_pending | load_q
                   | trim_load | trim_wake;

  sg13g2_lgcp_1 u_icg (
      .GCLK(gclk),
      .CLK (CLK),
      .GATE(clk_en)
  );

  // ---- synchronisers ----------------------------------------------------------------------------
  // Second stages cleared while RST or CLR is held: the clock stops in RUN and IDLE, and a re-arm
  // must not see values left from the conversion before.
  logic fired_s1, fired_s, pass_s1, pass_s, passed_s1, passed_s;
  logic watchdog_s1, watchdog_s, ge320_s1, ge320_s;

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      fired_s1    <= 1'b0;
      fired_s     <= 1'b0;
      pass_s1     <= 1'b0;
      pass_s      <= 1'b0;
      passed_s1   <= 1'b0;
      passed_s    <= 1'b0;
      watchdog_s1 <= 1'b0;
      watchdog_s  <= 1'b0;
      ge320_s1    <= 1'b0;
      ge320_s     <= 1'b0;
    end else begin
      fired_s1    <= FIRED;
      fired_s     <= fired_s1 & ~rst_q;
      pass_s1     <= PASS;
      pass_s      <= pass_s1 & ~clr_q;
      passed_s1   <= PASSED;
      passed_s    <= passed_s1 & ~clr_q;
      watchdog_s1 <= watchdog_end;
      watchdog_s  <= watchdog_s1 & ~rst_q;
      ge320_s1    <= ge320_raw;
      ge320_s     <= ge320_s1 & ~clr_q;
    end

  // ---- trim sequencer ---------------------------------------------------------------------------
  // Its flops see the clock only while TRIM is high or a trim is in hand.
  logic trim_clk, trim_ok, trim_err;
  logic [4:0] trial;

  sg13g2_lgcp_1 u_trim_icg (
      .GCLK(trim_clk),
      .CLK (gclk),
      .GATE(TRIM | trim_tsel)
  );

  gurtick_trim u_trim (
      .CLK     (trim_clk),
      .RESET_N (reset_n),
      .TRIM    (TRIM),
      .READY   (trim_ready),
      .ENDED   (ended_q),
      .COUNT   (count_q),
      .OVF     (ovf_q),
      .ERR     (err_q),
      .ARM     (trim_arm),
      .SETTLE  (trim_settle),
      .BUSY    (trim_busy),
      .TSEL    (trim_tsel),
      .TRIAL   (trial),
      .LOAD    (trim_load),
      .TRIM_OK (trim_ok),
      .TRIM_ERR(trim_err)
  );

  // ---- state machine ----------------------------------------------------------------------------
  logic early, over300, start_rise, take_start, write_request, woken, rearm_over;

  // Two successive samples: a glitch of the carry logic is never taken for 320.
  assign early         = ge320_s & ge320_d;
  assign over300       = (count_raw > 10'd300);
  assign start_rise    = START & ~start_d;
  assign woken         = (state != S_WAKE);
  // START is the trim's while TRIM is high; a write then would load the trial code
  assign take_start    = start_rise & woken & ~TRIM;
  assign write_request = write_pending | (CODE_WR & ~write_d);
  assign trim_ready    = woken & ~waiting & ~load_q;
  assign rearm_over    = settle_q ? (timer == 5'(N_SETTLE - 1)) : (timer == 5'(REARM_CYC - 1));

  always_ff @(posedge gclk or negedge reset_n)
    if (!reset_n) begin
      state         <= S_WAKE;
      timer         <= '0;
      ge320_d       <= 1'b0;
      start_d       <= 1'b0;
      write_d       <= 1'b0;
      write_pending <= 1'b0;
      settle_q      <= 1'b0;
      ended_q       <= 1'b0;
      rst_q         <= 1'b1;
      clr_q         <= 1'b1;
      done_q        <= 1'b0;
      ovf_q         <= 1'b0;
      err_q         <= 1'b0;
      load_q        <= 1'b0;
      count_q       <= '0;
    end else begin
      start_d       <= START;
      write_d       <= CODE_WR;
      load_q        <= woken & write_request & ~TRIM & ~trim_tsel;
      write_pending <= ~woken & write_request;
      ge320_d       <= ge320_s;
      ended_q       <= 1'b0;

      // Trim step: DONE high until armed for the next pulse
      if (trim_arm) begin
        state    <= S_REARM;
        timer    <= '0;
        settle_q <= trim_settle;
        rst_q    <= 1'b1;
        clr_q    <= 1'b1;
        done_q   <= 1'b1;
      end else if (take_start) begin
        state    <= S_REARM;
        timer    <= '0;
        settle_q <= 1'b0;
        rst_q    <= 1'b1;
        clr_q    <= 1'b1;
        done_q   <= 1'b0;
        ovf_q    <= 1'b0;
        err_q    <= 1'b0;
        count_q  <= '0;
      end else begin
        case (state)
          // counted from the synchroniser's release
          S_WAKE: begin
            timer <= timer + 5'd1;
            if (timer == 5'(N_WAKE - 3)) begin
              state <= S_ARMED;
              timer <= '0;
              rst_q <= 1'b0;
              clr_q <= 1'b0;
            end
          end

          S_REARM: begin
            timer <= timer + 5'd1;
            if (rearm_over) begin
              state   <= S_ARMED;
              timer   <= '0;
              rst_q   <= 1'b0;
              clr_q   <= 1'b0;
              done_q  <= 1'b0;
              ovf_q   <= 1'b0;
              err_q   <= 1'b0;
              count_q <= '0;
            end
          end

          // A pass before FIRED is a stray one: ERR, kept to the end (FIRED first when a hit's
          // own first pass follows it by a loop delay, more than a CLK period).
          S_ARMED: begin
            if (early) begin
              state   <= S_IDLE;
              done_q  <= 1'b1;
              ovf_q   <= 1'b1;
              err_q   <= 1'b1;
              clr_q   <= 1'b1;
              count_q <= count_raw;
              ended_q <= 1'b1;
            end else if (fired_s) begin
              state <= S_RUN;
            end else if (passed_s) begin
              err_q <= 1'b1;
            end
          end

          // Clock stopped here until the watchdog expires or the count reaches 320. A ring that
          // never stops ends at 320 with OVF, CLR held until START.
          S_RUN: begin
            if (early) begin
              state   <= S_IDLE;
              done_q  <= 1'b1;
              ovf_q   <= 1'b1;
              clr_q   <= 1'b1;
              count_q <= count_raw;
              ended_q <= 1'b1;
            end else if (watchdog_s) begin
              done_q  <= 1'b1;
              ovf_q   <= over300;
              err_q   <= err_q | pass_s | ~passed_after_fired;
              count_q <= count_raw;
              ended_q <= 1'b1;
              if (pass_s) begin
                state <= S_FLUSH;
                clr_q <= 1'b1;
                timer <= '0;
              end else begin
                state <= S_IDLE;
              end
            end
          end

          // Ring filled: CLR held FLUSH_CYC cycles
          S_FLUSH: begin
            timer <= timer + 5'd1;
            if (timer == 5'(FLUSH_CYC - 1)) begin
              state <= S_IDLE;
              timer <= '0;
              clr_q <= 1'b0;
            end
          end

          default: ;  // S_IDLE: results held, clock gated off
        endcase
      end
    end

  // ---- outputs ----------------------------------------------------------------------------------
  assign RST      = rst_q;
  assign CLR      = clr_q;
  assign DONE     = done_q;
  assign OVF      = ovf_q;
  assign ERR      = err_q;
  assign LOAD     = load_q | trim_load;
  assign COUNT    = count_q;
  assign TRIM_OK  = trim_ok;
  assign TRIM_ERR = trim_err;
  assign TSEL     = trim_tsel;
  assign TRIAL    = trial;

endmodule
