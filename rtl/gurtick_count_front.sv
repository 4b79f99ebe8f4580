// -------------------------------------------------------------------------------------------------
// gurtick_count_front.sv: counter bit 0 and the first-pass flag
// -------------------------------------------------------------------------------------------------
// The only logic that switches at the pass rate; macro runs keep it on kit-cell transistors.
module gurtick_count_front (
    input  logic PASS,
    input  logic CLR,
    output logic BIT0,
    output logic PASSED
);

  always_ff @(posedge PASS or posedge CLR)
    if (CLR) BIT0 <= 1'b0;
    else     BIT0 <= ~BIT0;

  always_ff @(posedge PASS or posedge CLR)
    if (CLR) PASSED <= 1'b0;
    else     PASSED <= 1'b1;

endmodule
