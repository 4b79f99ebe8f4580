* ----------------------------------------------------------------------------------------------
* ring.spice: merge and twelve current-starved ring stages
* ----------------------------------------------------------------------------------------------

* Figures beside the devices: tables/gmid_*_typical.csv and build/dev/ring2 runs (typical,
* 1.2 V, 27 C). Starver bias: VBN and VBP from replica diodes at the starvers' current density,
* 10 uA per um of NMOS width at L 4 um (VBN 0.70 V, gm/ID 4.0) and 3.1 uA per um of PMOS width
* at L 3 um (VBP 0.39 V, gm/ID 4.2).

* ---- Trip-point inverter -----------------------------------------------------------------------
* Its own subcircuit so that a bench can sweep a copy of it for the DC trip point.
.subckt ring_trip S T VDDA_SW VSS
XAP    T    S      VDDA_SW VDDA_SW sg13_lv_pmos w=3.5u  l=0.3u ng=2  $ trip PMOS: 1.05 um2, V_M 0.60 V with XAN
XAN    T    S      VSS     VSS     sg13_lv_nmos w=1.45u l=1.2u ng=2  $ trip NMOS: 1.74 um2, 1.66x the PMOS (delvto 3.9 against 2.2)
.ends ring_trip

* ---- Stage --------------------------------------------------------------------------------------
* Inverting: IN -> starved node s -> trip inverter OUT_BAR -> output inverter OUT -> tail buffer.
* Only three gates set a pulse's width here: the switches, the trip inverter and the output
* inverter. The trip output OUT_BAR drives only the output inverter and the next stage's holds,
* and leads OUT by one gate, so those holds open before the next stage's switches close. The
* tail buffer is outside the width path.
* The starvers sit at the rails and the switches next to s. A starver drain is held at its rail
* by two devices in parallel: one driven by the tail buffer, which closes after the stage's own
* trip (tail of s), and one driven by IN_BAR (the previous stage's trip output), which is on
* whenever that side is idle and opens just before that side's edge. Each edge therefore starts
* from the same state whatever the pulse width.
* The switches keep the starvers saturated up to the trip point: a 0.75 um NMOS switch dropped
* 0.27 V at 50 uA, the N starver ran in triode near V_M, and its threshold moved the edge by
* 0.7 ps/mV (build/dev/ring2).
* Each starver takes its bias through a local resistor: the gate kick of its own edge stays on
* its own gate and recurs once a pass.
* The other edge's switch and tail kick the idle starver drain, and through the starver's triode
* channel its gate; the charge that leaks through the resistor meanwhile scales with the hold's
* resistance and sets the width slope (build/dev/ring3). The P hold is therefore the larger one.
* Every stage carries both clamps (the unused one held off), so odd and even stages load s alike.
.subckt ring_stage IN IN_BAR OUT OUT_BAR CLAMP_HIGH CLAMP_LOW VBN VBP VDDA_SW VSS
XSP    sp   vbpl   VDDA_SW VDDA_SW sg13_lv_pmos w=5.6u  l=3u ng=2 $ starver: 19 uA, VSG of the dac's P replica within 1 mV, 17 um2
XIP    s    IN     sp      VDDA_SW sg13_lv_pmos w=3.2u  l=0.13u  $ switch: 0.33 ps/mV of its threshold
XIN    s    IN     sn      VSS     sg13_lv_nmos w=2u    l=0.13u  $ switch: 0.33 ps/mV; 0.65 at 0.75 um
XSN    sn   vbnl   VSS     VSS     sg13_lv_nmos w=4.2u  l=4u ng=2 $ starver: 38 uA at the dac's N replica VGS (-2, -15, +12 mV), 17 um2
XCP    sp   tail   VDDA_SW VDDA_SW sg13_lv_pmos w=0.8u  l=0.13u  $ tail: cut from 1.2 um to pay for XHP's gate
XCN    sn   tail   VSS     VSS     sg13_lv_nmos w=0.6u  l=0.13u  $ tail: sn back to 0 V after the trip
XHP    sp   IN_BAR VDDA_SW VDDA_SW sg13_lv_pmos w=1.5u  l=0.13u  $ idle hold: 1.5 um halves the width slope of 0.5 um
XHN    sn   IN_BAR VSS     VSS     sg13_lv_nmos w=0.2u  l=0.13u  $ idle hold: the N side gives a sixth of the slope
XT     s    OUT_BAR VDDA_SW VSS ring_trip                        $ 1.8 ps/mV of its trip point
XOP    OUT  OUT_BAR VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ output: 0.48 ps/mV of its threshold
XON    OUT  OUT_BAR VSS     VSS     sg13_lv_nmos w=0.8u  l=0.26u  $ output: L 0.26 halves its threshold spread
XBP    tail OUT    VDDA_SW VDDA_SW sg13_lv_pmos w=0.5u  l=0.13u  $ tail buffer: 1.8 um of tail gates
XBN    tail OUT    VSS     VSS     sg13_lv_nmos w=0.25u l=0.13u  $ tail buffer
XKP    s    CLAMP_HIGH VDDA_SW VDDA_SW sg13_lv_pmos w=0.4u l=0.13u $ clamp high: 2x the NMOS starver current
XKN    s    CLAMP_LOW  VSS     VSS     sg13_lv_nmos w=0.25u l=0.13u $ clamp low: 5x the PMOS starver current
XRN    VBN  vbnl   VSS     rhigh w=0.5u l=18u                    $ local bias: 50 kohm
XRP    VBP  vbpl   VSS     rhigh w=0.5u l=18u                    $ local bias: 50 kohm
XCS    s    VSS    cparasitic c=1f                               $ wire inside the stage
XCW    OUT  VSS    cparasitic c=2f                               $ wire to the next stage, about 20 um
.ends ring_stage

* ---- Ring ---------------------------------------------------------------------------------------
* The pulse is high-going at n0; odd stage outputs rest high, even ones low.
.subckt ring INJ FB OUT CLR VBN VBP VDDA_SW VSS

* merge: OR(INJ, FB)
XM1    m1   INJ    VDDA_SW VDDA_SW sg13_lv_pmos w=2u    l=0.13u  $ NOR2 series PMOS: 2x for the stack
XM2    nor  FB     m1      VDDA_SW sg13_lv_pmos w=2u    l=0.13u  $ NOR2 series PMOS
XM3    nor  INJ    VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ NOR2 parallel NMOS
XM4    nor  FB     VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u  $ NOR2 parallel NMOS
XM5    n0   nor    VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u  l=0.13u  $ merge inverter: as a stage output
XM6    n0   nor    VSS     VSS     sg13_lv_nmos w=0.6u  l=0.13u  $ merge inverter
XMK    nor  clrb   VDDA_SW VDDA_SW sg13_lv_pmos w=2u    l=0.13u  $ clamp: beats one 0.5 um NMOS of the NOR

* clear
XCI    clrb CLR    VSS     VSS     sg13_lv_nmos w=1u    l=0.13u  $ CLR inverter: drives 7 clamp gates
XCP    clrb CLR    VDDA_SW VDDA_SW sg13_lv_pmos w=2u    l=0.13u  $ CLR inverter

* stages
XS1    n0   nor  n1   t1   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS2    n1   t1   n2   t2   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS3    n2   t2   n3   t3   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS4    n3   t3   n4   t4   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS5    n4   t4   n5   t5   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS6    n5   t5   n6   t6   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS7    n6   t6   n7   t7   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS8    n7   t7   n8   t8   VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS9    n8   t8   n9   t9   clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS10   n9   t9   n10  t10  VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
XS11   n10  t10  n11  t11  clrb    VSS     VBN VBP VDDA_SW VSS ring_stage
XS12   n11  t11  OUT  t12  VDDA_SW CLR     VBN VBP VDDA_SW VSS ring_stage
.ends ring
