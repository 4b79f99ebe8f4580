* former: pulse former of the Gurtick macro (sg13_lv, 1.2 V).
*
* INJ rises on the first HIT rising edge after RST falls (once HIT has been seen low) and falls at
* the first CLK rising edge that comes at least T_dz after HIT, plus a fixed stretch T0:
*   width(INJ) = (t_CLK - t_HIT) + T0.
* FIRED rises with INJ; EDGE rises right after the CLK edge that ended INJ; both stay high until RST.
* RST high clears the arm, hit, enable and stop latches: INJ = FIRED = EDGE = 0.
*
* Width paths, matched gate for gate (types and loads; only the order differs) up to the T0 chain:
*   HIT : setb NAND3 -> fi, firedb (latch) -> h2..h10 INV -> fmb NAND2 -> INJ NOR -> 2 INV
*   CLK : c1 NAND3 -> c2..c10 INV -> stopb NAND2 -> di, doneb (latch) -> T0 chain -> INJ NOR -> 2 INV
* so T0 is the T0 chain (two long-channel stages and an inverter) and nothing else by design.
* Dead zone: the enable latch (en) is set by fi delayed through one long-channel stage (hdb) while
* the gated clock c6 is low, and closes when c6 rises. T_dz = (HIT to the latch input) - (CLK to c6):
* the short-gate terms on both sides (about five gates each) largely cancel over process and the
* long-channel stage sets the rest. The stop gate sees the clock four inverters after the latch closes
* (c10), so a decision taken close to the edge has resolved before it is used.
* Edge select: the stop latch (di/doneb) ends INJ after T0 and drives EDGE, so the pulse and EDGE
* always agree on the edge. The internal clock runs from arming (RST low and HIT seen low) and doneb
* gates it off (c1 held high) once the stop edge is taken.
* Sizing: no project delay tables existed when this was written; sizes come from short ngspice sweeps
* of inverter chains at typical, slow and fast: a short-channel inverter takes 29/47/21 ps a stage;
* a long-channel stage adds delay that hardly moves over the corners (l=1u to 1.5u: +130 ps typical,
* +126 slow, +144 fast), so T_dz and T0 come from long-channel stages.
* Unless noted, logic devices are NMOS w=0.3u and PMOS w=0.6u at l=0.13u: twice the minimum width for
* a clean edge, PMOS twice the NMOS for equal rise and fall (from the sweep); series stacks are
* widened by their depth so a stacked edge matches a single-device edge.

.subckt former HIT CLK RST INJ FIRED EDGE VDDA_SW VSS

* ---- reset: rstb = INV(RST) for the NAND latches
XMr1n rstb RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; drives the two NAND latches
XMr1p rstb RST VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS

* ---- arm latch (NOR SR): hrs = NOR2(HIT, RST) sets it while HIT is low after RST; RST clears it
XMa1n0 hrs HIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMa1n1 hrs RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMa1p0 a1_m0 RST VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMa1p1 hrs HIT a1_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMa2n0 arm RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMa2n1 arm armb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMa2p0 a2_m0 armb VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMa2p1 arm RST a2_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMa3n0 armb hrs VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMa3n1 armb arm VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMa3p0 a3_m0 arm VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMa3p1 armb hrs a3_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard

* ---- HIT path: setb = NAND3(HIT, arm, arm), the twin of c1; later HIT edges find fi set
XMg1n0 setb HIT g1_m0 VSS sg13_lv_nmos w=0.9u l=0.13u  $ NAND3 stack, 3x standard; switching input on top, as in c1
XMg1n1 g1_m0 arm g1_m1 VSS sg13_lv_nmos w=0.9u l=0.13u  $ NAND3 stack, 3x standard
XMg1n2 g1_m1 arm VSS VSS sg13_lv_nmos w=0.9u l=0.13u  $ NAND3 stack, 3x standard
XMg1p0 setb HIT VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMg1p1 setb arm VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMg1p2 setb arm VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device

* ---- hit latch (NAND SR): fi = NAND2(setb, firedb); firedb = NAND2(fi, rstb); twin of di/doneb
XMf1n0 fi setb f1_m0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMf1n1 f1_m0 firedb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMf1p0 fi setb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMf1p1 fi firedb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMf2n0 firedb fi f2_m0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMf2n1 f2_m0 rstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMf2p0 firedb fi VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMf2p1 firedb rstb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device

* ---- HIT-side matching inverters h2..h10 and NAND2 fmb, twins of c2..c10 and stopb
XMh2n h2 firedb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c2
XMh2p h2 firedb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh3n h3 h2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c3
XMh3p h3 h2 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh4n h4 h3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c4
XMh4p h4 h3 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh5n h5 h4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c5
XMh5p h5 h4 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh6n h6 h5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c6
XMh6p h6 h5 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh7n h7 h6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c7
XMh7p h7 h6 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh8n h8 h7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c8
XMh8p h8 h7 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh9n h9 h8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c9
XMh9p h9 h8 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh10n h10 h9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; twin of c10
XMh10p h10 h9 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMh5n0 fmb h10 h5_m0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard; twin of stopb
XMh5n1 h5_m0 arm VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMh5p0 fmb h10 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMh5p1 fmb arm VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device

* ---- CLK path: c1 = NAND3(CLK, arm, doneb): clock gate, runs from arming to the stop edge
XMc1n0 c1 CLK c1_m0 VSS sg13_lv_nmos w=0.9u l=0.13u  $ NAND3 stack, 3x standard; switching input on top, as in setb
XMc1n1 c1_m0 arm c1_m1 VSS sg13_lv_nmos w=0.9u l=0.13u  $ NAND3 stack, 3x standard
XMc1n2 c1_m1 doneb VSS VSS sg13_lv_nmos w=0.9u l=0.13u  $ NAND3 stack, 3x standard
XMc1p0 c1 CLK VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMc1p1 c1 arm VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMc1p2 c1 doneb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMc2n c2 c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc2p c2 c1 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc3n c3 c2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc3p c3 c2 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc4n c4 c3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc4p c4 c3 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc5n c5 c4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc5p c5 c4 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc6n c6 c5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; gated clock that closes the enable latch (delay cancels the HIT-side gates in T_dz)
XMc6p c6 c5 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc7n c7 c6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc7p c7 c6 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc8n c8 c7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc8p c8 c7 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc9n c9 c8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMc9p c9 c8 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMc10n c10 c9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; stop clock, four gates after the latch closes
XMc10p c10 c9 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS

* ---- dead-zone stage: hdb = fi inverted through a long-channel NMOS (its falling edge is the one that counts)
XMz1n hdb fi VSS VSS sg13_lv_nmos w=0.3u l=1.75u  $ long channel: sets T_dz (l tuned by the deadzone bench to about 0.21 ns typical), nearly corner-flat
XMz1p hdb fi VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u l=0.13u  $ short: only the reset edge; small load on fi

* ---- enable latch (NOR SR): sen = NOR2(hdb, c6) sets it while the gated clock is low; RST clears it
XMe1n0 sen hdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMe1n1 sen c6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMe1p0 e1_m0 c6 VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMe1p1 sen hdb e1_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMe2n0 enb sen VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMe2n1 enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMe2p0 e2_m0 en VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMe2p1 enb sen e2_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMe3n0 en RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMe3n1 en enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMe3p0 e3_m0 enb VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMe3p1 en RST e3_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard

* ---- stop gate: stopb = NAND2(c10, en)
XMs1n0 stopb c10 s1_m0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard; switching input on top, as in fmb
XMs1n1 s1_m0 en VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMs1p0 stopb c10 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMs1p1 stopb en VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device

* ---- stop latch, the edge-select element (NAND SR): di = NAND2(stopb, doneb); doneb = NAND2(di, rstb)
XMd1n0 di stopb d1_m0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMd1n1 d1_m0 doneb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMd1p0 di stopb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMd1p1 di doneb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMd2n0 doneb di d2_m0 VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMd2n1 d2_m0 rstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ NAND2 stack, 2x standard
XMd2p0 doneb di VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device
XMd2p1 doneb rstb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ NAND pull-up, single device

* ---- T0 chain: dd = doneb inverted three times, the first two long-channel
XMt1n t1 doneb VSS VSS sg13_lv_nmos w=0.3u l=0.85u  $ long channel: sets T0 (l tuned by the former bench to about 0.64 ns typical), nearly corner-flat
XMt1p t1 doneb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.85u  $ long channel, 2x NMOS width
XMt2n t2 t1 VSS VSS sg13_lv_nmos w=0.3u l=0.85u  $ second long-channel stage
XMt2p t2 t1 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.85u  $ long channel, 2x NMOS width
XMt3n dd t2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS; restores a sharp edge
XMt3p dd t2 VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS

* ---- INJ = NOR2(fmb, dd), buffered
XMj1n0 ij dd VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMj1n1 ij fmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR pull-down, single device
XMj1p0 j1_m0 fmb VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMj1p1 ij dd j1_m0 VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ NOR series stack, 2x standard
XMj2n ijb ij VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ standard logic NMOS
XMj2p ijb ij VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMj3n INJ ijb VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ 2x standard: drives the ring merge gate (about 7 fF)
XMj3p INJ ijb VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u l=0.13u  $ 2x NMOS

* ---- outputs: FIRED = INV(firedb), EDGE = INV(doneb)
XMo1n FIRED firedb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives one logic input of ctrl
XMo1p FIRED firedb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
XMo2n EDGE doneb VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives one logic input; same load on doneb as FIRED on firedb
XMo2p EDGE doneb VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u l=0.13u  $ 2x NMOS
.ends former
