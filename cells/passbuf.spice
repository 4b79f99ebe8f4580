* passbuf: Schmitt-trigger pass buffer on the ring tap, driving the ripple counter's first stage.
* A Schmitt trigger turns a slow or runt ring edge into a clean one; a minimum-width latch makes
* every PASS pulse at least about 0.4 ns wide at slow, so a runt gives a full pulse or none.
* PASS is held low while PD is high.
.subckt passbuf IN PASS PD VDDA_SW VSS
* Schmitt trigger (inverting): y = not IN, thresholds split by the feedback pair
XP1 p1 IN VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ small input load on the ring tap
XP2 y IN p1 VDDA_SW sg13_lv_pmos w=0.6u l=0.13u        $ Schmitt series PMOS, as XP1
XP3 p1 y VSS VDDA_SW sg13_lv_pmos w=0.3u l=0.13u       $ feedback: sets the upper-to-lower gap
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u          $ Schmitt series NMOS: half the PMOS width
XN2 y IN n1 VSS sg13_lv_nmos w=0.3u l=0.13u            $ Schmitt series NMOS, as XN1
XN3 n1 y VDDA_SW VSS sg13_lv_nmos w=0.3u l=0.13u       $ feedback, NMOS side
XCY y VSS cparasitic c=0.3f
XIA s y VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u    $ s = IN, sharp
XIB s y VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ inverter after the Schmitt trigger: minimum length, 2:1 widths
* minimum width: an SR latch q is set by s and reset once s is low and a copy of s delayed by
* about 0.5 ns has risen, so PASS lasts max(pulse width, delay): wide pulses are not stretched.
XD1P d1 s VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.6u   $ long channel: slow on purpose
XD1N d1 s VSS VSS sg13_lv_nmos w=0.15u l=0.6u          $ delay inverter: long channel and minimum width, about 0.15 ns a stage; sets the minimum PASS width
XD2P d2 d1 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.6u  $ delay inverter: long channel and minimum width, about 0.15 ns a stage; sets the minimum PASS width
XD2N d2 d1 VSS VSS sg13_lv_nmos w=0.15u l=0.6u         $ delay inverter: long channel and minimum width, about 0.15 ns a stage; sets the minimum PASS width
XD3P db d2 VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.6u  $ db = s delayed, inverted
XD3N db d2 VSS VSS sg13_lv_nmos w=0.15u l=0.6u         $ delay inverter: long channel and minimum width, about 0.15 ns a stage; sets the minimum PASS width
* r = NOR(db, s): high once the delayed copy is up and s is low
XR1 r1 db VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NOR2 series PMOS
XR2 r s r1 VDDA_SW sg13_lv_pmos w=0.6u l=0.13u         $ NOR2 (reset of the width latch): minimum length, series PMOS 2x the NMOS width
XR3 r db VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ NOR2 (reset of the width latch): minimum length, series PMOS 2x the NMOS width
XR4 r s VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ NOR2 (reset of the width latch): minimum length, series PMOS 2x the NMOS width
* SR latch of two NOR2: q = NOR(r, qn), qn = NOR(s, q)
XA1 a1 r VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u   $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XA2 q qn a1 VDDA_SW sg13_lv_pmos w=0.6u l=0.13u        $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XA3 q r VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XA4 q qn VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XB1 b1 s VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u   $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XB2 qn q b1 VDDA_SW sg13_lv_pmos w=0.6u l=0.13u        $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XB3 qn s VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
XB4 qn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u           $ SR latch NOR2: minimum length, series PMOS 2x the NMOS width
* PASS = NOR(qn, PD) = q and not PD
XQ1 q1 qn VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ output NOR2: drives the counter's first flop and its wire
XQ2 PASS PD q1 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u     $ output NOR2: wider, it drives the counter flop clock and its 5 fF wire
XQ3 PASS qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ output NOR2: wider, it drives the counter flop clock and its 5 fF wire
XQ4 PASS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u        $ clamp: PASS low in power-down
XCP PASS VSS cparasitic c=2f                           $ wire estimate: PASS to the counter
.ends passbuf
