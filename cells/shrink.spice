* ----------------------------------------------------------------------------------------------
* shrink.spice: pulse-shrinking element between ring output and merge
* ----------------------------------------------------------------------------------------------
* Non-inverting. The leading (rising) edge is slowed on node x by the pull-down starved from the
* code-set VBS leg; the trailing edge passes through an unstarved pull-up. The pulse loses
* t_fall(x) - t_rise(x) each pass. A wider switch than the starver's share lets the starver set
* t_fall at every code; with a 0.5 um switch the element's loss stopped at 9 ps whatever the code.
* Sizes from a sweep of the element alone, driven and loaded as in the ring (build/dev, typical,
* 2026-12-22): 26, 16 and 9 ps at VBS 0.47, 0.50 and 0.53 V.
.subckt shrink IN OUT VBS VDDA_SW VSS
XIP    x    IN     VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ unstarved pull-up: t_rise(x) near 25 ps
XIN    x    IN     sn      VSS     sg13_lv_nmos w=1u    l=0.13u  $ switch: wide enough not to limit the starver
XSN    sn   VBS    VSS     VSS     sg13_lv_nmos w=4u    l=1u     $ starver: 8x the VBS diode unit, 20 to 45 uA over the codes
XCW    x    VSS    cparasitic c=0.3f                             $ x is a short local net
XOP    OUT  x      VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ output inverter: drives the merge NOR
XON    OUT  x      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ output inverter
XCO    OUT  VSS    cparasitic c=1f                               $ return wire to the merge
.ends shrink
