// Behavioural model of the kit's integrated clock gate sg13g2_lgcp_1 for RTL simulation in Icarus:
// a latch transparent while CLK is low holds GATE, and GCLK = CLK AND the latched GATE. The
// gate-level run uses the kit's own Verilog model instead.
`timescale 1ns / 1ps
module sg13g2_lgcp_1 (
    output wire GCLK,
    input  wire CLK,
    input  wire GATE
);
  reg en;
  always @(CLK or GATE) if (!CLK) en = GATE;
  assign GCLK = CLK & en;
endmodule
