* dac: bias of the ring legs (VBN, VBP) and the code-set shrink leg (VBS), mirrored from IREF,
* with the 5-bit trim code kept in latches on the always-on VDDA.
* Currents at IREF = 10 uA: VBN diode 10 uA (4 units of 2.5 uA), VBP leg 5 uA, unit-reference leg
* about 1.6 uA, VBS leg 2.5 uA plus code x about 100 nA. The shrink element mirrors VBS 4.28:1.
* Code latches: written by LOAD only while PD is low; the shrink leg follows T[4:0] while TRIM is
* high and PD low, else the latched code, so a power-down mid-trim falls back to the kept code.
* CODE[4:0] reads the latches back.

.subckt dac_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ small logic inverter: 2x NMOS width for a centred trip point
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u             $ NMOS of the small inverter: minimum practical width
.ends dac_inv

.subckt dac_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ parallel pull-ups
XP2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u            $ NAND2 pull-up, as XP1
XN1 Y A m VSS sg13_lv_nmos w=0.6u l=0.13u    $ series pull-downs, 2x width for equal strength
XN2 m B VSS VSS sg13_lv_nmos w=0.6u l=0.13u            $ NAND2 series pull-down, as XN1
.ends dac_nand2

* transmission gate: on while G high (GB low)
.subckt dac_tg A B G GB VDD VSS
XN A G B VSS sg13_lv_nmos w=0.3u l=0.13u     $ minimum switch: it drives only a gate
XP A GB B VDD sg13_lv_pmos w=0.6u l=0.13u              $ transmission-gate PMOS: 2x the NMOS width
.ends dac_tg

* D latch: transparent while G high, holds while G low; Q is the inverse of D.
.subckt dac_latch D G GB Q VDD VSS
XT1 D qb_in G GB VDD VSS dac_tg
XI1 qb_in Q VDD VSS dac_inv                   $ forward inverter
XI2 Q qfb VDD VSS dac_inv                     $ feedback inverter
XT2 qfb qb_in GB G VDD VSS dac_tg             $ feedback closes while G is low
.ends dac_latch

.subckt dac IREF PD TRIM C0 C1 C2 C3 C4 T0 T1 T2 T3 T4 LOAD CODE0 CODE1 CODE2 CODE3 CODE4 VBN VBP VBS VDDA VDDA_SW VSS
* ---- always-on part on VDDA: write gate and code latches ----
XPDB PD pdb VDDA VSS dac_inv                  $ PDB = not PD, on VDDA
XGN LOAD pdb gb VDDA VSS dac_nand2            $ latch gate only while PD is low
XGI gb g VDDA VSS dac_inv
XCI0 C0 cb0 VDDA VSS dac_inv        $ data buffer: the latch stores the inverse, so invert first
XL0 cb0 g gb q0 VDDA VSS dac_latch      $ Q = C0 (the latch inverts its data)
XR0 q0 cr0 VDDA VSS dac_inv         $ readback buffer, first inverter
XRB0 cr0 CODE0 VDDA VSS dac_inv      $ readback: CODE0 = the latched bit
XCI1 C1 cb1 VDDA VSS dac_inv        $ data buffer: the latch stores the inverse, so invert first
XL1 cb1 g gb q1 VDDA VSS dac_latch      $ Q = C1 (the latch inverts its data)
XR1 q1 cr1 VDDA VSS dac_inv         $ readback buffer, first inverter
XRB1 cr1 CODE1 VDDA VSS dac_inv      $ readback: CODE1 = the latched bit
XCI2 C2 cb2 VDDA VSS dac_inv        $ data buffer: the latch stores the inverse, so invert first
XL2 cb2 g gb q2 VDDA VSS dac_latch      $ Q = C2 (the latch inverts its data)
XR2 q2 cr2 VDDA VSS dac_inv         $ readback buffer, first inverter
XRB2 cr2 CODE2 VDDA VSS dac_inv      $ readback: CODE2 = the latched bit
XCI3 C3 cb3 VDDA VSS dac_inv        $ data buffer: the latch stores the inverse, so invert first
XL3 cb3 g gb q3 VDDA VSS dac_latch      $ Q = C3 (the latch inverts its data)
XR3 q3 cr3 VDDA VSS dac_inv         $ readback buffer, first inverter
XRB3 cr3 CODE3 VDDA VSS dac_inv      $ readback: CODE3 = the latched bit
XCI4 C4 cb4 VDDA VSS dac_inv        $ data buffer: the latch stores the inverse, so invert first
XL4 cb4 g gb q4 VDDA VSS dac_latch      $ Q = C4 (the latch inverts its data)
XR4 q4 cr4 VDDA VSS dac_inv         $ readback buffer, first inverter
XRB4 cr4 CODE4 VDDA VSS dac_inv      $ readback: CODE4 = the latched bit
* ---- switched part on VDDA_SW: code selector and switch drivers ----
XSA TRIM pdbs sel_b VDDA_SW VSS dac_nand2       $ SEL = TRIM and not PD
XSI sel_b sel VDDA_SW VSS dac_inv
XPS PD pdbs VDDA_SW VSS dac_inv
XMT0 T0 e0 sel sel_b VDDA_SW VSS dac_tg     $ trial bit while SEL
XML0 q0 e0 sel_b sel VDDA_SW VSS dac_tg    $ latched bit otherwise
XD0 e0 swb0 VDDA_SW VSS dac_inv          $ switch drive: low turns the unit group on
XMT1 T1 e1 sel sel_b VDDA_SW VSS dac_tg     $ trial bit while SEL
XML1 q1 e1 sel_b sel VDDA_SW VSS dac_tg    $ latched bit otherwise
XD1 e1 swb1 VDDA_SW VSS dac_inv          $ switch drive: low turns the unit group on
XMT2 T2 e2 sel sel_b VDDA_SW VSS dac_tg     $ trial bit while SEL
XML2 q2 e2 sel_b sel VDDA_SW VSS dac_tg    $ latched bit otherwise
XD2 e2 swb2 VDDA_SW VSS dac_inv          $ switch drive: low turns the unit group on
XMT3 T3 e3 sel sel_b VDDA_SW VSS dac_tg     $ trial bit while SEL
XML3 q3 e3 sel_b sel VDDA_SW VSS dac_tg    $ latched bit otherwise
XD3 e3 swb3 VDDA_SW VSS dac_inv          $ switch drive: low turns the unit group on
XMT4 T4 e4 sel sel_b VDDA_SW VSS dac_tg     $ trial bit while SEL
XML4 q4 e4 sel_b sel VDDA_SW VSS dac_tg    $ latched bit otherwise
XD4 e4 swb4 VDDA_SW VSS dac_inv          $ switch drive: low turns the unit group on
* ---- mirrors ----
XSWI IREF pdb VBN VSS sg13_lv_nmos w=2u l=0.13u   $ IREF opens in power-down; wide for a small drop at 10 uA
XDN1 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=1u  $ VBN diode unit (4 x 2.5 uA, 5 uA/um at L=1 um: gm/ID 10.1, VGS 0.42 V, tables/gmid_nmos_typical.csv)
XDN2 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=1u          $ VBN diode unit, as XDN1
XDN3 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=1u          $ VBN diode unit, as XDN1
XDN4 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=1u          $ VBN diode unit, as XDN1
XMP1 VBP VBN VSS VSS sg13_lv_nmos w=0.5u l=1u  $ VBP leg: 2 units of 2.5 uA = 5 uA
XMP2 VBP VBN VSS VSS sg13_lv_nmos w=0.5u l=1u          $ VBP leg unit, as XMP1
XDP VBP VBP VDDA_SW VDDA_SW sg13_lv_pmos w=3u l=1u   $ VBP diode: 5 uA (1.7 uA/um at L=1 um: gm/ID 9.7, tables/gmid_pmos_typical.csv)
XMU VBU VBN VSS VSS sg13_lv_nmos w=0.64u l=2u     $ unit-reference leg: 0.64x a VBN unit's w/l gives about 1.6 uA
XDU0 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 1 of 16: about 100 nA each (0.33 uA/um at L=1 um: gm/ID 17, weak inversion, tables/gmid_pmos_typical.csv); small, so VBU settles in tens of ns
XDU1 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 2 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU2 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 3 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU3 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 4 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU4 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 5 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU5 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 6 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU6 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 7 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU7 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 8 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU8 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 9 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU9 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 10 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU10 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 11 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU11 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 12 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU12 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 13 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU13 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 14 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU14 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 15 of 16: about 100 nA each; small, so VBU settles in tens of ns
XDU15 VBU VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ unit-reference diode 16 of 16: about 100 nA each; small, so VBU settles in tens of ns
XU0_0 g0 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 0 unit 1 of 1: same device as a reference unit
XS0 g0 swb0 VBS VDDA_SW sg13_lv_pmos w=0.5u l=0.13u  $ bit 0 switch: minimum, carries at most 100 nA
XU1_0 g1 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 1 unit 1 of 2: same device as a reference unit
XU1_1 g1 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 1 unit 2 of 2: same device as a reference unit
XS1 g1 swb1 VBS VDDA_SW sg13_lv_pmos w=0.5u l=0.13u  $ bit 1 switch: minimum, carries at most 200 nA
XU2_0 g2 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 2 unit 1 of 4: same device as a reference unit
XU2_1 g2 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 2 unit 2 of 4: same device as a reference unit
XU2_2 g2 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 2 unit 3 of 4: same device as a reference unit
XU2_3 g2 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 2 unit 4 of 4: same device as a reference unit
XS2 g2 swb2 VBS VDDA_SW sg13_lv_pmos w=0.5u l=0.13u  $ bit 2 switch: minimum, carries at most 400 nA
XU3_0 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 1 of 8: same device as a reference unit
XU3_1 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 2 of 8: same device as a reference unit
XU3_2 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 3 of 8: same device as a reference unit
XU3_3 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 4 of 8: same device as a reference unit
XU3_4 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 5 of 8: same device as a reference unit
XU3_5 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 6 of 8: same device as a reference unit
XU3_6 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 7 of 8: same device as a reference unit
XU3_7 g3 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 3 unit 8 of 8: same device as a reference unit
XS3 g3 swb3 VBS VDDA_SW sg13_lv_pmos w=0.5u l=0.13u  $ bit 3 switch: minimum, carries at most 800 nA
XU4_0 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 1 of 16: same device as a reference unit
XU4_1 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 2 of 16: same device as a reference unit
XU4_2 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 3 of 16: same device as a reference unit
XU4_3 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 4 of 16: same device as a reference unit
XU4_4 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 5 of 16: same device as a reference unit
XU4_5 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 6 of 16: same device as a reference unit
XU4_6 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 7 of 16: same device as a reference unit
XU4_7 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 8 of 16: same device as a reference unit
XU4_8 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 9 of 16: same device as a reference unit
XU4_9 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 10 of 16: same device as a reference unit
XU4_10 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 11 of 16: same device as a reference unit
XU4_11 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 12 of 16: same device as a reference unit
XU4_12 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 13 of 16: same device as a reference unit
XU4_13 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 14 of 16: same device as a reference unit
XU4_14 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 15 of 16: same device as a reference unit
XU4_15 g4 VBU VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ bit 4 unit 16 of 16: same device as a reference unit
XS4 g4 swb4 VBS VDDA_SW sg13_lv_pmos w=0.5u l=0.13u  $ bit 4 switch: minimum, carries at most 1600 nA
XUD1 VDDA_SW VDDA_SW VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ dummy unit at the array edge, off
XUD2 VDDA_SW VDDA_SW VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=1u  $ dummy unit at the array edge, off
XMB VBS VBP VDDA_SW VDDA_SW sg13_lv_pmos w=1.5u l=1u   $ VBS base: 0.5x the VBP diode, about 2.5 uA: a near 60 ps at code 0
XDS VBS VBS VSS VSS sg13_lv_nmos w=0.5u l=1u      $ VBS diode: a unit NMOS; the shrink starver is 4.28x it
XCBN VBN VSS cparasitic c=10f                     $ bias wire estimate: VBN runs along the twelve stages
XCBP VBP VSS cparasitic c=10f                     $ bias wire estimate: VBP runs along the twelve stages
XCBS VBS VSS cparasitic c=3f                      $ bias wire estimate: VBS to the shrink element
XKN VBN VSS cap_cmim w=16u l=16u                $ 384 fF: holds VBN against the starvers' gate kick; IREF charges it in about 20 ns at wake
XKP VBP VSS cap_cmim w=20u l=20u                $ 600 fF to VSS: at wake VBP starts low and the diode pulls it up at once (a cap to VDDA_SW made VBP slew down for 165 ns)
XKS VBS VSS cap_cmim w=14u l=14u                $ 294 fF: the shrink starver's kick moved VBS by 40 mV with 3 fF; charged in about 40 ns at wake
.ends dac
