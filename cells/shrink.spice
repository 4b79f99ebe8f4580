* shrink: non-inverting pulse-shrinking element between the ring output and the merge.
* The leading (rising) edge of the pulse is slowed on node x by the pull-down, starved by the
* code-set shrink leg VBS; the trailing edge passes through an unstarved pull-up. Each pass the
* pulse loses a_shrink = t_fall(x) - t_rise(x); the loop's own asymmetry adds to it.
* Sizing: x carries about 3 fF, so t_rise(x) is about 30 ps; the VBS leg sets about 11 to 24 uA in
* the starver (code 0 to 31), t_fall(x) about 95 to 45 ps, a_shrink about 60 to 10 ps. The pull-up is
* not starved: a starved pull-up on the shared VBP line put its gate kick into a on every pass.
.subckt shrink IN OUT VBS VDDA_SW VSS
XIP x IN VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=0.13u    $ unstarved pull-up: 2x the NMOS width, t_rise(x) near 25 ps
XIN x IN sn VSS sg13_lv_nmos w=0.5u l=0.13u           $ inverter NMOS, small so that x stays near 3 fF
XSN sn VBS VSS VSS sg13_lv_nmos w=2.14u l=1u          $ starving NMOS: 4.28x the VBS diode, 11 to 24 uA (5 to 11 uA/um at L=1 um: gm/ID 9.3, tables/gmid_nmos_typical.csv)
XCW x VSS cparasitic c=0.3f                           $ wire estimate: x is a short local net
XOP OUT x VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=0.13u   $ output inverter drives the merge NOR input
XON OUT x VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ output inverter NMOS: half the PMOS width
XCO OUT VSS cparasitic c=1f                           $ wire estimate: return wire to the merge
.ends shrink
