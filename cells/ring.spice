* ring: merge OR(INJ, FB) and twelve identical inverting current-starved stages.
* The pulse signal is high-going; node n0 (merge output) and every even stage output rest low,
* every odd stage output rests high. CLR holds each node at its resting level.
* Stage: starving PMOS (gate VBP) and NMOS (gate VBN) around a small trip-point inverter.
* Currents: tables/starved_delay_typical.csv gives about 0.5 ns for a starved edge at 5 to 10 uA into
* 5 to 10 fF; the loop of 12 stages then lands near 7 ns (the plan's 6.6 to 7.5 ns).
* The starvers run at gm/ID near 10, not the plan's 4: at 4 (67 uA/um at L=0.5 um) the current for
* a 0.5 ns edge would need a 0.1 um device; this is left for the next round with the noise.

.subckt ring_stage IN OUT VBN VBP VDDA_SW VSS
* A starved inverter sets the delay on node s; two small unstarved inverters restore sharp edges,
* so that a pulse or gap of about one stage delay still passes whole. Inverting overall.
XSP sp VBP VDDA_SW VDDA_SW sg13_lv_pmos w=2.8u l=1u   $ starving PMOS: 0.93x the VBP diode, 4.7 uA (1.7 uA/um at L=1 um: gm/ID 9.7, tables/gmid_pmos_typical.csv); N and P edges about equal
XIP s IN sp VDDA_SW sg13_lv_pmos w=1u l=0.13u         $ trip-point PMOS: 2x the NMOS width puts V_M near VDD/2
XIN s IN sn VSS sg13_lv_nmos w=0.5u l=0.13u           $ trip-point NMOS
XSN sn VBN VSS VSS sg13_lv_nmos w=1.5u l=1u           $ starving NMOS: 3x a VBN unit, 7.5 uA (5 uA/um at L=1 um: gm/ID 10.1, VGS 0.42 V, tables/gmid_nmos_typical.csv)
* completion: once the restoring inverter has tripped (t changed), an unstarved series pair
* finishes s (and the starver's drain node behind it) to the rail, so the next edge starts from
* the same state whatever the pulse width; the pair opens as soon as IN moves again.
XFN1 s IN f1 VSS sg13_lv_nmos w=0.3u l=0.13u          $ completion pull-down, series with t: minimum devices suffice
XFN2 f1 t VSS VSS sg13_lv_nmos w=0.3u l=0.5u           $ long: the pair with the restoring inverter is a latch; a weak pair keeps the snap slow enough to simulate
XFP1 s IN f2 VDDA_SW sg13_lv_pmos w=0.3u l=0.13u      $ completion pull-up, series with t
XFP2 f2 t VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.5u   $ long, as XFN2
XCS s VSS cparasitic c=0.5f                           $ wire estimate inside the stage
XAP t s VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=0.13u     $ restoring inverter: its gate is most of the load of s
XAN t s VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ restoring inverter: minimum-length, 2:1 widths for a centred trip point
XBP OUT t VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=0.13u   $ output inverter drives the next stage
XBN OUT t VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ output inverter: same as the restoring one; drives the next stage and its wire
XCW OUT VSS cparasitic c=1f                           $ wire estimate: about 10 um of Metal2 to the next stage
.ends ring_stage

.subckt ring INJ FB OUT CLR VBN VBP VDDA_SW VSS
* merge: NOR2 then inverter, unstarved and small
XM1 m1 INJ VDDA_SW VDDA_SW sg13_lv_pmos w=1u l=0.13u  $ NOR2 series PMOS, 2x NMOS width
XM2 nor FB m1 VDDA_SW sg13_lv_pmos w=1u l=0.13u        $ merge NOR2 series PMOS / parallel NMOS, as XM1 and XM3
XM3 nor INJ VSS VSS sg13_lv_nmos w=0.3u l=0.13u        $ NOR2 parallel NMOS, minimum practical width
XM4 nor FB VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ merge NOR2 series PMOS / parallel NMOS, as XM1 and XM3
XM5 n0 nor VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u $ merge inverter drives stage 1
XM6 n0 nor VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ merge inverter NMOS: half the PMOS width
XS1 n0 n1 VBN VBP VDDA_SW VSS ring_stage
XS2 n1 n2 VBN VBP VDDA_SW VSS ring_stage
XS3 n2 n3 VBN VBP VDDA_SW VSS ring_stage
XS4 n3 n4 VBN VBP VDDA_SW VSS ring_stage
XS5 n4 n5 VBN VBP VDDA_SW VSS ring_stage
XS6 n5 n6 VBN VBP VDDA_SW VSS ring_stage
XS7 n6 n7 VBN VBP VDDA_SW VSS ring_stage
XS8 n7 n8 VBN VBP VDDA_SW VSS ring_stage
XS9 n8 n9 VBN VBP VDDA_SW VSS ring_stage
XS10 n9 n10 VBN VBP VDDA_SW VSS ring_stage
XS11 n10 n11 VBN VBP VDDA_SW VSS ring_stage
XS12 n11 OUT VBN VBP VDDA_SW VSS ring_stage
* CLR: clamps to the resting levels (odd nodes high, even nodes low)
XCI clrb CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ CLR inverter
XCP clrb CLR VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u $ CLR inverter PMOS: 2x the NMOS width
XK1 n1 clrb VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u  $ clamp: outdrives a starved stage by far
XK2 n2 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK3 n3 clrb VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK4 n4 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK5 n5 clrb VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK6 n6 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK7 n7 clrb VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK8 n8 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK9 n9 clrb VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK10 n10 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK11 n11 clrb VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
XK12 OUT CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ CLR clamp to the resting level: minimum device, it only has to outdrive a starved stage
.ends ring
