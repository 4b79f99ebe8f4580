// -------------------------------------------------------------------------------------------------
// gurtick_count_back.sv: counter bits 1 to 9, rippled from bit 0
// -------------------------------------------------------------------------------------------------
// Each bit toggles on the falling edge of the bit below, so a marginal last pass moves the code by
// at most 1 and a carry never updates part of a word on one edge.
module gurtick_count_back (
    input  logic       BIT0,
    input  logic       CLR,
    output logic [9:1] BITS
);

  logic [9:1] q;
  wire  [9:1] below;

  assign below = {q[8:1], BIT0};

  for (genvar i = 1; i < 10; i++) begin : g_bit
    always_ff @(negedge below[i] or posedge CLR)
      if (CLR) q[i] <= 1'b0;
      else     q[i] <= ~q[i];
  end

  assign BITS = q;

endmodule
