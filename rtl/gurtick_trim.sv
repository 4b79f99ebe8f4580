// -------------------------------------------------------------------------------------------------
// gurtick_trim.sv: trim sequencer, binary search of the shrink code
// -------------------------------------------------------------------------------------------------
// Handshake with the tester, who sends the pulses to HIT (pins of the macro; DONE, COUNT, OVF and
// ERR as in a normal conversion):
//   1. EN high and out of wake: raise TRIM; keep it high until TRIM_OK or TRIM_ERR is high.
//   2. Wait for DONE high with TRIM_OK and TRIM_ERR low: the trim has started. The flags hold the
//      last trim's verdict until then, and the start raises DONE if it was low.
//   3. Wait for DONE low (armed for the next pulse) or TRIM_OK or TRIM_ERR high (trim over).
//   4. Over: drop TRIM. Else send the next pulse, 4 ns (Tref) for the 1st, 3rd, ... pulse of the
//      trim and 2 ns (Tref/2) for the 2nd, 4th, ...; wait for DONE high (COUNT, OVF and ERR are
//      that conversion's); go to 3.
// A trim is six pairs of pulses: five search steps and a check of the code found. DONE stays high
// from the end of a conversion until the ctrl is armed again, which after a new trial code includes
// the bias's settle time (the wake's). TRIM_OK and LOAD rise together one clock after the last
// DONE, TRIM_ERR one clock after the DONE of the conversion that failed. In a search step OVF
// means a too small (the pulse outlived 300 passes): that trial's bit is not kept and the search
// goes on, since the first trials of a wide trim range may overflow. ERR in any conversion, OVF
// in the check, N' >= N, or D outside 72 to 90 at the check end the trim with TRIM_ERR and no
// LOAD. START and CODE_WR are not taken while TRIM is high. TRIM dropped before the end gives
// TRIM_ERR and no LOAD once the conversion in hand is over; RST_N low ends the trim at once.
//
// a = Tref / (2 D), D = N - N' with N the 4 ns count and N' the 2 ns count: a > 25 ps is D < 80, and
// a falls as the code rises, so a bit is kept while D < 80 at the trial with it set. No division.
module gurtick_trim #(
    parameter int D_TARGET = 80,  // a = 25 ps
    parameter int D_LOW    = 72,  // a = 27.8 ps
    parameter int D_HIGH   = 90   // a = 22.2 ps
) (
    input  logic       CLK,
    input  logic       RESET_N,
    input  logic       TRIM,
    input  logic       READY,
    input  logic       ENDED,
    input  logic [9:0] COUNT,
    input  logic       OVF,
    input  logic       ERR,
    output logic       ARM,
    output logic       SETTLE,
    output logic       BUSY,
    output logic       TSEL,
    output logic [4:0] TRIAL,
    output logic       LOAD,
    output logic       TRIM_OK,
    output logic       TRIM_ERR
);

  typedef enum logic [1:0] {
    T_IDLE  = 2'd0,
    T_LONG  = 2'd1,
    T_SHORT = 2'd2,
    T_OVER  = 2'd3
  } phase_t;

  phase_t     phase;
  logic [4:0] code, mask;
  logic [9:0] n_long, difference;
  logic       arm_q, settle_q, tsel_q, load_q, ok_q, error_q;
  logic       long_over, over, in_window;

  // ---- decisions --------------------------------------------------------------------------------
  assign difference     = n_long - COUNT;
  assign over           = long_over | OVF;
  assign in_window      = (difference >= 10'(D_LOW)) & (difference <= 10'(D_HIGH));

  // ---- sequence ---------------------------------------------------------------------------------
  // TSEL falls only once LOAD is low, so the dac's latches never see both move on one edge.
  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) begin
      phase    <= T_IDLE;
      code     <= '0;
      mask     <= '0;
      n_long   <= '0;
      long_over <= 1'b0;
      arm_q    <= 1'b0;
      settle_q <= 1'b0;
      tsel_q   <= 1'b0;
      load_q   <= 1'b0;
      ok_q     <= 1'b0;
      error_q  <= 1'b0;
    end else begin
      arm_q  <= 1'b0;
      load_q <= 1'b0;

      if (!TRIM) begin
        // Dropped before the end: no LOAD, TRIM_ERR. A conversion in hand ends first (READY low
        // from FIRED to DONE), so nothing moves while the ring runs.
        if (READY && !load_q && phase != T_IDLE) begin
          if (phase != T_OVER) error_q <= 1'b1;
          phase  <= T_IDLE;
          code   <= '0;
          mask   <= '0;
          tsel_q <= 1'b0;
        end
      end else begin
        case (phase)
          T_IDLE: begin
            if (READY) begin
              phase    <= T_LONG;
              code     <= '0;
              mask     <= 5'b10000;
              tsel_q   <= 1'b1;
              ok_q     <= 1'b0;
              error_q  <= 1'b0;
              arm_q    <= 1'b1;
              settle_q <= 1'b1;
            end
          end

          // 4 ns pulse converted: N
          T_LONG: begin
            if (ENDED) begin
              if (ERR) begin
                phase   <= T_OVER;
                error_q <= 1'b1;
              end else begin
                phase     <= T_SHORT;
                n_long    <= COUNT;
                long_over <= OVF;
                arm_q     <= 1'b1;
                settle_q  <= 1'b0;
              end
            end
          end

          // 2 ns pulse converted: N', then the next step or the check's verdict
          T_SHORT: begin
            if (ENDED) begin
              if (ERR || (over && mask == 5'b0) || (!over && COUNT >= n_long)) begin
                phase   <= T_OVER;
                error_q <= 1'b1;
              end else if (mask != 5'b0) begin
                if (!over && difference < 10'(D_TARGET)) code <= code | mask;
                mask     <= mask >> 1;
                phase    <= T_LONG;
                arm_q    <= 1'b1;
                settle_q <= 1'b1;
              end else if (in_window) begin
                phase  <= T_OVER;
                load_q <= 1'b1;
                ok_q   <= 1'b1;
              end else begin
                phase   <= T_OVER;
                error_q <= 1'b1;
              end
            end
          end

          default: ;  // T_OVER: result held until TRIM falls
        endcase
      end
    end

  // ---- outputs ----------------------------------------------------------------------------------
  assign ARM      = arm_q;
  assign SETTLE   = settle_q;
  assign BUSY     = (phase == T_LONG) | (phase == T_SHORT);
  assign TSEL     = tsel_q;
  assign TRIAL    = code | mask;
  assign LOAD     = load_q;
  assign TRIM_OK  = ok_q;
  assign TRIM_ERR = error_q;

endmodule
