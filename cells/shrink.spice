* ----------------------------------------------------------------------------------------------
* shrink.spice: two-sided trim element between ring output and merge
* ----------------------------------------------------------------------------------------------
* Non-inverting. The leading (rising) edge pulls x down through the VBSN starver, the trailing
* edge pulls it up through the VBSP starver; the dac steers a fixed current between the two
* lines' diodes, so as the code rises the leading edge speeds up while the trailing edge slows
* down, and the loss a = t_lead - t_trail falls nearly linearly in the code.
* Each starver sits at its rail and its drain at 0 V (N) or VDDA_SW (P) before its edge, since
* the switch above it stays on for the whole pulse or gap: every edge starts from the same state.
* Sizes from the element alone with ideal diode currents (build/dev/bias el.sp, typical):
* the leading edge 310 to 116 ps for 1.5 to 8 uA in the VBSN diode, the trailing edge 168 to
* 109 ps for 2 to 8 uA in the VBSP diode. The output inverter's low trip point sets the offset: x
* ramps slowly, so a 1 um pull-up gave +33 ps at code 0 and 0.45 um about +68 ps.
.subckt shrink IN OUT VBSN VBSP VDDA_SW VSS
XSP    sp   VBSP   VDDA_SW VDDA_SW sg13_lv_pmos w=4u    l=1u     $ trailing starver: 5x the VBSP diode
XIP    x    IN     sp      VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ switch: 2x the NMOS width
XIN    x    IN     sn      VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ switch: small load on the ring's OUT
XSN    sn   VBSN   VSS     VSS     sg13_lv_nmos w=2u    l=1u     $ leading starver: 5x the VBSN diode
XCW    x    VSS    cparasitic c=0.3f                             $ x is a short local net
XOP    OUT  x      VDDA_SW VDDA_SW sg13_lv_pmos w=0.45u l=0.13u  $ output inverter, trip point low: +35 ps on the leading edge
XON    OUT  x      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ output inverter
XCO    OUT  VSS    cparasitic c=1f                               $ return wire to the merge
.ends shrink
