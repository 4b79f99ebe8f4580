// Gurtick logic top: the pass counter and the controller. The counter's CLR is ctrl's CLR.
module gurtick_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       FIRED,
    input  logic       PASS,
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

  logic passed, clr;

  assign CLR = clr;

  gurtick_counter u_counter (
      .PASS  (PASS),
      .CLR   (clr),
      .COUNT (COUNT),
      .PASSED(passed)
  );

  gurtick_ctrl u_ctrl (
      .CLK     (CLK),
      .RST_N   (RST_N),
      .START   (START),
      .FIRED   (FIRED),
      .PASS    (PASS),
      .PASSED  (passed),
      .COUNT   (COUNT),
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
      .TRIAL   (TRIAL)
  );

endmodule
