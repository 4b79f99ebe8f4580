# Cell netlists and ports

One SPICE subcircuit a file, sg13_lv devices at 1.2 V. Ports (order as in each .subckt line):

| block | ports |
|---|---|
| former  | HIT CLK RST INJ FIRED EDGE VDDA_SW VSS |
| ring    | INJ FB OUT CLR VBN VBP VDDA_SW VSS |
| shrink  | IN OUT VBSN VBSP VDDA_SW VSS |
| dac     | IREF PD CLR TRIM C0 C1 C2 C3 C4 T0 T1 T2 T3 T4 LOAD CODE0 CODE1 CODE2 CODE3 CODE4 VBN VBNS VBP VBPS VBSN VBSP VDDA VDDA_SW VSS |
| passbuf | IN PASS FIRED CLR PD VBN VDDA_SW VSS DONE_RAW |
| pdsw    | EN VDDA VDDD VDDA_SW VDDD_SW PD RST_N VSS |
| gurtick_logic (synthesised from rtl/) | see build/logic/gurtick_logic.spice |
| gurtick | the macro: VDDA VDDD VSS IREF EN HIT CLK START DONE COUNT[9:0] OVF ERR TRIM CODE_IN[4:0] CODE_WR CODE[4:0] TRIM_OK TRIM_ERR EDGE |

The dac's CLR port has no load: its wake helpers end on their own timer from PD, since a boost at
every re-arm moved the lines shortly before the next hit. The port is kept so that the macro's
wiring and the layout's pin list do not change if a re-arm boost comes back.
