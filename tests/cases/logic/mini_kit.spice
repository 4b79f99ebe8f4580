* Test input for tools/synth/json2spice.py: two cells in the kit's port style (ports only).
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
