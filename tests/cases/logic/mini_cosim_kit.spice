* Test input for tools/synth/cosim_wrap.py: buffer cells in the kit's port style (ports only).
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_buf_odd X A B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
