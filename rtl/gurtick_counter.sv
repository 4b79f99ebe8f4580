// Gurtick pass counter: a 10-bit ripple counter of toggle flip-flops.
//
// Bit 0 toggles on each rising PASS; bit i toggles on the falling edge of bit i-1, so only bit 0
// switches at the pass rate and a marginal (runt) last pass can move the code by at most 1: a
// carry never updates some bits of a word and not others on one clock. PASSED is set by the first
// rising PASS and tells ctrl that the first pass has happened. CLR (active high, asynchronous)
// clears every flip-flop.
module gurtick_counter (
    input  logic       PASS,
    input  logic       CLR,
    output logic [9:0] COUNT,
    output logic       PASSED
);

  logic [9:0] q;

  always_ff @(posedge PASS or posedge CLR)
    if (CLR) q[0] <= 1'b0;
    else     q[0] <= ~q[0];

  for (genvar i = 1; i < 10; i++) begin : g_bit
    always_ff @(negedge q[i-1] or posedge CLR)
      if (CLR) q[i] <= 1'b0;
      else     q[i] <= ~q[i];
  end

  always_ff @(posedge PASS or posedge CLR)
    if (CLR) PASSED <= 1'b0;
    else     PASSED <= 1'b1;

  assign COUNT = q;

endmodule
