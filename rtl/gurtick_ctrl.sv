// Gurtick controller.
//
// Synchronous to CLK through the kit's integrated clock gate (sg13g2_lgcp_1): the clock runs only
// while waking, armed or converting, re-arming, flushing, or while a START or CODE_WR is being
// taken; it is gated off in the idle DONE state. START, TRIM and CODE_WR are synchronous platform
// inputs. FIRED, PASS, PASSED and COUNT come from the asynchronous analog side and the ripple
// counter, and pass through 2-flop synchronisers. RST_N (active low) resets every flip-flop
// asynchronously.
//
// Sequence:
//   WAKE   RST = CLR = 1 for N_WAKE clock cycles after RST_N rises (bias settling), then ARMED.
//   ARMED  RST = CLR = 0; waits for synchronised FIRED and PASSED (a hit was taken and the first
//          pass happened) before the done timer may start, then RUN.
//   RUN    every 4th clock samples synchronised COUNT[2]; when it is unchanged over 4 consecutive
//          sample intervals (16 clock cycles) the ring has stopped: DONE. If synchronised PASS is
//          high then, the ring filled: ERR and CLR for FLUSH_CYC cycles (FLUSH). A static count
//          above 300 sets OVF. A count reaching 320 while running (two successive samples) ends
//          the conversion at once: DONE, OVF and CLR held until START.
//   IDLE   results held, clock gated off.
//   REARM  on a rising START (any state but WAKE): DONE, OVF, ERR cleared, RST = CLR = 1 for
//          2 cycles, then ARMED.
// CODE_WR: each rising CODE_WR gives one LOAD pulse of one clock cycle, once woken (a write
// during WAKE is kept and loaded when WAKE ends).
// The trim sequencer is not built yet: TRIAL, TSEL, TRIM_OK and TRIM_ERR are tied low.
module gurtick_ctrl #(
    parameter int N_WAKE    = 32,
    parameter int FLUSH_CYC = 4,
    parameter int REARM_CYC = 2
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       FIRED,
    input  logic       PASS,
    input  logic       PASSED,
    input  logic [9:0] COUNT,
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
  logic [4:0] tcnt;       // wake, flush and re-arm timer
  logic [1:0] div;        // CLK/4 sample divider
  logic [2:0] stab;       // sample intervals with COUNT[2] unchanged
  logic       last;       // COUNT[2] at the previous sample
  logic       ge_d;       // count >= 320 seen at the previous clock
  logic       start_d, cw_d, cw_pend;
  logic       rst_q, clr_q, done_q, ovf_q, err_q, load_q;

  // ---- clock gate -------------------------------------------------------------------------------
  logic gclk, clk_en;
  assign clk_en = (state != S_IDLE) | START | start_d | CODE_WR | cw_d | cw_pend | load_q;

  sg13g2_lgcp_1 u_icg (
      .GCLK(gclk),
      .CLK (CLK),
      .GATE(clk_en)
  );

  // ---- synchronisers (second stage cleared while RST or CLR is held) ----------------------------
  logic       fired_s1, fired_s, pass_s1, pass_s, passed_s1, passed_s;
  logic [9:0] cnt_s1, cnt_s;

  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) begin
      fired_s1  <= 1'b0;
      fired_s   <= 1'b0;
      pass_s1   <= 1'b0;
      pass_s    <= 1'b0;
      passed_s1 <= 1'b0;
      passed_s  <= 1'b0;
      cnt_s1    <= '0;
      cnt_s     <= '0;
    end else begin
      fired_s1  <= FIRED;
      fired_s   <= fired_s1 & ~rst_q;
      pass_s1   <= PASS;
      pass_s    <= pass_s1 & ~clr_q;
      passed_s1 <= PASSED;
      passed_s  <= passed_s1 & ~clr_q;
      cnt_s1    <= COUNT;
      cnt_s     <= cnt_s1;
    end

  // ---- done detection and flags -----------------------------------------------------------------
  logic tick, still, done_det, ge320, early, over300, start_rise, cw_req, woken;

  assign tick       = (div == 2'd3);
  assign still      = (cnt_s[2] == last);
  assign done_det   = tick & still & (stab == 3'd3);
  // count >= 320 from slow bits only: 512, 256 + 128, 256 + 64
  assign ge320      = cnt_s[9] | (cnt_s[8] & cnt_s[7]) | (cnt_s[8] & cnt_s[6]);
  assign early      = ge320 & ge_d;
  assign over300    = (cnt_s > 10'd300);
  assign start_rise = START & ~start_d;
  assign woken      = (state != S_WAKE);
  assign cw_req     = cw_pend | (CODE_WR & ~cw_d);

  always_ff @(posedge gclk or negedge RST_N)
    if (!RST_N) begin
      state   <= S_WAKE;
      tcnt    <= '0;
      div     <= '0;
      stab    <= '0;
      last    <= 1'b0;
      ge_d    <= 1'b0;
      start_d <= 1'b0;
      cw_d    <= 1'b0;
      cw_pend <= 1'b0;
      rst_q   <= 1'b1;
      clr_q   <= 1'b1;
      done_q  <= 1'b0;
      ovf_q   <= 1'b0;
      err_q   <= 1'b0;
      load_q  <= 1'b0;
    end else begin
      start_d <= START;
      cw_d    <= CODE_WR;
      load_q  <= woken & cw_req;
      cw_pend <= ~woken & cw_req;
      ge_d    <= ge320;

      if (start_rise && state != S_WAKE) begin
        state  <= S_REARM;
        tcnt   <= '0;
        rst_q  <= 1'b1;
        clr_q  <= 1'b1;
        done_q <= 1'b0;
        ovf_q  <= 1'b0;
        err_q  <= 1'b0;
      end else begin
        case (state)
          S_WAKE: begin
            tcnt <= tcnt + 5'd1;
            if (tcnt == 5'(N_WAKE - 1)) begin
              state <= S_ARMED;
              tcnt  <= '0;
              rst_q <= 1'b0;
              clr_q <= 1'b0;
            end
          end

          S_REARM: begin
            tcnt <= tcnt + 5'd1;
            if (tcnt == 5'(REARM_CYC - 1)) begin
              state <= S_ARMED;
              tcnt  <= '0;
              rst_q <= 1'b0;
              clr_q <= 1'b0;
            end
          end

          S_ARMED: begin
            div  <= '0;
            stab <= '0;
            last <= cnt_s[2];
            if (early) begin
              state  <= S_IDLE;
              done_q <= 1'b1;
              ovf_q  <= 1'b1;
              clr_q  <= 1'b1;
            end else if (fired_s && passed_s) begin
              state <= S_RUN;
            end
          end

          S_RUN: begin
            div <= div + 2'd1;
            if (tick) begin
              last <= cnt_s[2];
              stab <= still ? stab + 3'd1 : 3'd0;
            end
            if (early) begin
              state  <= S_IDLE;
              done_q <= 1'b1;
              ovf_q  <= 1'b1;
              clr_q  <= 1'b1;
            end else if (done_det) begin
              done_q <= 1'b1;
              ovf_q  <= over300;
              if (pass_s) begin
                state <= S_FLUSH;
                err_q <= 1'b1;
                clr_q <= 1'b1;
                tcnt  <= '0;
              end else begin
                state <= S_IDLE;
              end
            end
          end

          S_FLUSH: begin
            tcnt <= tcnt + 5'd1;
            if (tcnt == 5'(FLUSH_CYC - 1)) begin
              state <= S_IDLE;
              tcnt  <= '0;
              clr_q <= 1'b0;
            end
          end

          default: ;  // S_IDLE: results held, clock gated off
        endcase
      end
    end

  assign RST      = rst_q;
  assign CLR      = clr_q;
  assign DONE     = done_q;
  assign OVF      = ovf_q;
  assign ERR      = err_q;
  assign LOAD     = load_q;
  assign TRIM_OK  = 1'b0;
  assign TRIM_ERR = 1'b0;
  assign TSEL     = 1'b0;
  assign TRIAL    = 5'b0;

  // TRIM is taken by the trim sequencer, which is not built yet.
  logic unused_trim;
  assign unused_trim = TRIM;

endmodule
