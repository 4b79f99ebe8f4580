// -------------------------------------------------------------------------------------------------
// gurtick_logic.sv: whole Gurtick logic, counter front and ctrl
// -------------------------------------------------------------------------------------------------
// Top of the Icarus logic bench and of the flow. Macro runs split it: the front on kit-cell
// transistors, the ctrl (with counter bits 1 to 9) co-simulated.
module gurtick_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       FIRED,
    input  logic       PASS,
    input  logic       DONE_RAW,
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

  logic bit0, passed, clr;

  assign CLR = clr;

  gurtick_count_front u_front (
      .PASS  (PASS),
      .CLR   (clr),
      .BIT0  (bit0),
      .PASSED(passed)
  );

  gurtick_ctrl u_ctrl (
      .CLK     (CLK),
      .RST_N   (RST_N),
      .START   (START),
      .FIRED   (FIRED),
      .PASS    (PASS),
      .DONE_RAW(DONE_RAW),
      .BIT0    (bit0),
      .PASSED  (passed),
      .TRIM    (TRIM),
      .CODE_WR (CODE_WR),
      .RST     (RST),
      .CLR     (clr),
      .DONE    (DONE),
      .OVF     (OVF),
      .ERR     (ERR),
      .LOAD    (LOAD),
      .TRIM_OK (TRIM_OK),
      .TRIM_ERR(TRIM_ERR),
      .TSEL    (TSEL),
      .COUNT   (COUNT),
      .TRIAL   (TRIAL)
  );

endmodule
