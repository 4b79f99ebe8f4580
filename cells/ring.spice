* ----------------------------------------------------------------------------------------------
* ring.spice: merge and twelve current-starved ring stages
* ----------------------------------------------------------------------------------------------

* ---- Stage ------------------------------------------------------------------------------------
* Inverting: IN -> starved node s -> restoring inverter t -> output inverter OUT.
* Once t has switched, a bypass device shorts the active starver, so s, sn and sp are back at a
* rail about 0.1 ns after the edge: the next edge finds the same state whatever the pulse width.
* Each bypass's gate kick into sn or sp is cancelled by a dummy driven from OUT; without it sp sat
* 20 mV above the rail and relaxed with a 0.3 ns time constant, and pulses near 1 ns lost 10 ps a
* stage pair. The starvers take their bias through a local RC, so the gate kicks of the other
* stages' starvers do not reach this stage within an edge.
* Every stage carries both clamps: the one for its resting level takes CLR, the other is held off,
* so odd and even stages load s alike and their asymmetries cancel in pairs (with one clamp each,
* a stage pair lost 10 ps a pass).
* Sizes from tables/gmid_*_typical.csv (L = 1 um): NMOS 4.7 uA/um at VBN 0.42 V (gm/ID 10),
* PMOS 2.5 uA/um at VBP 0.65 V (gm/ID 10); s carries about 3.5 fF, so a starved edge takes 0.35 ns
* and the loop about 6.9 ns with ideal bias.
.subckt ring_stage IN OUT CLAMP_HIGH CLAMP_LOW VBN VBP VDDA_SW VSS
XSP    sp   vbpl   VDDA_SW VDDA_SW sg13_lv_pmos w=2.5u  l=1u     $ starver: 4.5 uA mid-ramp, N and P edges equal (556, 561 ps)
XIP    s    IN     sp      VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ switch: 2x the NMOS width
XIN    s    IN     sn      VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ switch: small gate on the previous OUT
XSN    sn   vbnl   VSS     VSS     sg13_lv_nmos w=1.3u  l=1u     $ starver: 6.9 uA mid-ramp, 2.6x a VBN unit
XCP    sp   t      VDDA_SW VDDA_SW sg13_lv_pmos w=1.24u l=0.13u  $ bypass: finishes s in 0.1 ns
XCN    sn   t      VSS     VSS     sg13_lv_nmos w=0.62u l=0.13u  $ bypass: half the PMOS width
XDP    sp   OUT    sp      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ kick dummy: 0.24x XCP, nulls the 1 ns width error
XDN    sn   OUT    sn      VSS     sg13_lv_nmos w=0.15u l=0.13u  $ kick dummy: 0.24x XCN
XKP    s    CLAMP_HIGH VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=0.13u $ clamp high: beats the bypassed pull-down in series
XKN    s    CLAMP_LOW  VSS     VSS     sg13_lv_nmos w=0.5u l=0.13u $ clamp low: beats the bypassed pull-up in series
XCS    s    VSS    cparasitic c=0.5f                             $ wire inside the stage
XAP    t    s      VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ restoring inverter: centred trip point
XAN    t    s      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ restoring inverter
XBP    OUT  t      VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ output inverter: drives the next switches
XBN    OUT  t      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ output inverter
XCW    OUT  VSS    cparasitic c=1f                               $ wire to the next stage, about 10 um
XRN    VBN  vbnl   VSS     rhigh w=0.5u l=18u                    $ local bias RC: 50 kohm
XRP    VBP  vbpl   VSS     rhigh w=0.5u l=18u                    $ local bias RC: 50 kohm
XQN    VSS  vbnl   VSS     VSS     sg13_lv_nmos w=2u    l=2u     $ local bias cap: 2.5 ns with XRN
XQP    VDDA_SW vbpl VDDA_SW VDDA_SW sg13_lv_pmos w=2u   l=2u     $ local bias cap: 2.5 ns with XRP
.ends ring_stage

* ---- Ring -------------------------------------------------------------------------------------
* The pulse is high-going at n0; odd stage outputs rest high, even ones low.
.subckt ring INJ FB OUT CLR VBN VBP VDDA_SW VSS

* merge: OR(INJ, FB)
XM1    m1   INJ    VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ NOR2 series PMOS: 2x for the stack
XM2    nor  FB     m1      VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ NOR2 series PMOS
XM3    nor  INJ    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ NOR2 parallel NMOS
XM4    nor  FB     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ NOR2 parallel NMOS
XM5    n0   nor    VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u  l=0.13u  $ merge inverter
XM6    n0   nor    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ merge inverter
XMK    nor  clrb   VDDA_SW VDDA_SW sg13_lv_pmos w=1.5u  l=0.13u  $ clamp: beats one 0.3 um NMOS of the NOR

* clear
XCI    clrb CLR    VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ CLR inverter: drives 7 clamp gates
XCP    clrb CLR    VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ CLR inverter

* stages
XS1    n0   n1   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS2    n1   n2   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS3    n2   n3   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS4    n3   n4   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS5    n4   n5   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS6    n5   n6   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS7    n6   n7   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS8    n7   n8   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS9    n8   n9   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS10   n9   n10  VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS11   n10  n11  clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS12   n11  OUT  VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
.ends ring
