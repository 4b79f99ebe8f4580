// -------------------------------------------------------------------------------------------------
// gurtick_counter.sv: whole 10-bit ripple pass counter
// -------------------------------------------------------------------------------------------------
// The front and the back in one netlist, for the runt bench (the whole counter on transistors).
module gurtick_counter (
    input  logic       PASS,
    input  logic       CLR,
    output logic [9:0] COUNT,
    output logic       PASSED
);

  logic       bit0;
  logic [9:1] bits;

  gurtick_count_front u_front (
      .PASS  (PASS),
      .CLR   (CLR),
      .BIT0  (bit0),
      .PASSED(PASSED)
  );

  gurtick_count_back u_back (
      .BIT0(bit0),
      .CLR (CLR),
      .BITS(bits)
  );

  assign COUNT = {bits, bit0};

endmodule
