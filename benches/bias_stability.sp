* ----------------------------------------------------------------------------------------------
* bias_stability.sp: phase margin of the VBN and VBP amplifiers
* ----------------------------------------------------------------------------------------------

* ---- Supplies and reference ----------------------------------------------------------------------
VA    vdda  0     {vdd}
VD    vddd  0     {vddd}
* IREF from a PMOS-output source on its own supply
VR    vref  0     {vdd}
IREFB rg    0     10u
XMR1  rg    rg    vref vref sg13_lv_pmos w=4u l=2u
XMR2  iref  rg    vref vref sg13_lv_pmos w=4u l=2u
XCRG  rg    0     cparasitic c=20f

* ---- Controls ------------------------------------------------------------------------------------
* EN high; code 16 on CODE_IN, never written. The boost (param boost 1 or 0) lasts only about
* 300 ns after a wake, so the boosted state is held here by driving the dac's boost timer node
* (xdac.tm) through 1 kohm; the deck checks the boost node (boost_on) and fails otherwise.
.param boost=1 acn=1 acp=0
VENS  ens   0     {vddd}
REN   ens   en    50
VCLS  cls   0     0
RCL   cls   clr   50
VTMS  tms   0     {boost*vdd}
RTM   tms   xdac.tm 1k
RTR   0     trim  50
RLD   0     load  50
RC0   0     c0    50
RC1   0     c1    50
RC2   0     c2    50
RC3   0     c3    50
VC4S  c4s   0     {vddd}
RC4   c4s   c4    50
RT0   0     t0    50
RT1   0     t1    50
RT2   0     t2    50
RT3   0     t3    50
RT4   0     t4    50

* ---- Loop break ----------------------------------------------------------------------------------
* The amplifier's output (vbn, vbp) reaches its sense input through 1 GH, which keeps the DC point;
* the test signal enters the sense input through 1 F. Loop gain T = -v(out) / v(sense).
LBN   vbn   vbns  1G
CBN   xacn  vbns  1
VACN  xacn  0     dc 0 ac {acn}
LBP   vbp   vbps  1G
CBP   xacp  vbps  1
VACP  xacp  0     dc 0 ac {acp}

* ---- Blocks --------------------------------------------------------------------------------------
XPD   en vdda vddd vdda_sw vddd_sw pd rst_n 0 pdsw
XDAC  iref pd clr trim c0 c1 c2 c3 c4 t0 t1 t2 t3 t4 load code0 code1 code2 code3 code4
+     vbn vbns vbp vbps vbsn vbsp vdda vdda_sw 0 dac
XSH   0 out vbsn vbsp vdda_sw 0 shrink

* ---- Line loads --------------------------------------------------------------------------------
* The ring's twelve stages (cells/ring.spice, ring_stage): each starver gate behind its local
* 50 kohm (NMOS w 7 um l 4 um, PMOS w 16 um l 3 um), drain at source as in the resting stage,
* whose gate capacitance is largest; plus 10 fF of wire.
XRN1   vbn     vbnl1   0       rhigh w=0.5u l=18u
XGN1   0       vbnl1   0       0       sg13_lv_nmos w=7u  l=4u
XRN2   vbn     vbnl2   0       rhigh w=0.5u l=18u
XGN2   0       vbnl2   0       0       sg13_lv_nmos w=7u  l=4u
XRN3   vbn     vbnl3   0       rhigh w=0.5u l=18u
XGN3   0       vbnl3   0       0       sg13_lv_nmos w=7u  l=4u
XRN4   vbn     vbnl4   0       rhigh w=0.5u l=18u
XGN4   0       vbnl4   0       0       sg13_lv_nmos w=7u  l=4u
XRN5   vbn     vbnl5   0       rhigh w=0.5u l=18u
XGN5   0       vbnl5   0       0       sg13_lv_nmos w=7u  l=4u
XRN6   vbn     vbnl6   0       rhigh w=0.5u l=18u
XGN6   0       vbnl6   0       0       sg13_lv_nmos w=7u  l=4u
XRN7   vbn     vbnl7   0       rhigh w=0.5u l=18u
XGN7   0       vbnl7   0       0       sg13_lv_nmos w=7u  l=4u
XRN8   vbn     vbnl8   0       rhigh w=0.5u l=18u
XGN8   0       vbnl8   0       0       sg13_lv_nmos w=7u  l=4u
XRN9   vbn     vbnl9   0       rhigh w=0.5u l=18u
XGN9   0       vbnl9   0       0       sg13_lv_nmos w=7u  l=4u
XRN10  vbn     vbnl10  0       rhigh w=0.5u l=18u
XGN10  0       vbnl10  0       0       sg13_lv_nmos w=7u  l=4u
XRN11  vbn     vbnl11  0       rhigh w=0.5u l=18u
XGN11  0       vbnl11  0       0       sg13_lv_nmos w=7u  l=4u
XRN12  vbn     vbnl12  0       rhigh w=0.5u l=18u
XGN12  0       vbnl12  0       0       sg13_lv_nmos w=7u  l=4u
XRP1   vbp     vbpl1   0       rhigh w=0.5u l=18u
XGP1   vdda_sw vbpl1   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP2   vbp     vbpl2   0       rhigh w=0.5u l=18u
XGP2   vdda_sw vbpl2   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP3   vbp     vbpl3   0       rhigh w=0.5u l=18u
XGP3   vdda_sw vbpl3   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP4   vbp     vbpl4   0       rhigh w=0.5u l=18u
XGP4   vdda_sw vbpl4   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP5   vbp     vbpl5   0       rhigh w=0.5u l=18u
XGP5   vdda_sw vbpl5   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP6   vbp     vbpl6   0       rhigh w=0.5u l=18u
XGP6   vdda_sw vbpl6   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP7   vbp     vbpl7   0       rhigh w=0.5u l=18u
XGP7   vdda_sw vbpl7   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP8   vbp     vbpl8   0       rhigh w=0.5u l=18u
XGP8   vdda_sw vbpl8   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP9   vbp     vbpl9   0       rhigh w=0.5u l=18u
XGP9   vdda_sw vbpl9   vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP10  vbp     vbpl10  0       rhigh w=0.5u l=18u
XGP10  vdda_sw vbpl10  vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP11  vbp     vbpl11  0       rhigh w=0.5u l=18u
XGP11  vdda_sw vbpl11  vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XRP12  vbp     vbpl12  0       rhigh w=0.5u l=18u
XGP12  vdda_sw vbpl12  vdda_sw vdda_sw sg13_lv_pmos w=16u l=3u
XWN   vbn   0     cparasitic c=10f
XWP   vbp   0     cparasitic c=10f
XWSN  vbsn  0     cparasitic c=3f
XWSP  vbsp  0     cparasitic c=3f

* ---- Analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
* boost
alterparam boost=1
alterparam acn=1
alterparam acp=0
reset
op
let ia_boost_ua = -1e6*i(va)
set iab = "$&ia_boost_ua"
let boost_level = v(xdac.boost)/v(vdda_sw)
set bol = "$&boost_level"
ac dec 20 1 10g
let tl = -v(vbn)/v(vbns)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vbn_boost when tmag=0
meas ac ph_vbn_boost find tph when tmag=0
meas ac gain_vbn_boost_db find tmag at=1
let pm_vbn_boost_deg = 180 + ph_vbn_boost
let ugf_vbn_boost_mhz = fu_vbn_boost/1e6
print pm_vbn_boost_deg ugf_vbn_boost_mhz
set pm_vbn_boost = "$&pm_vbn_boost_deg"
alterparam acn=0
alterparam acp=1
reset
ac dec 20 1 10g
let tl = -v(vbp)/v(vbps)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vbp_boost when tmag=0
meas ac ph_vbp_boost find tph when tmag=0
meas ac gain_vbp_boost_db find tmag at=1
let pm_vbp_boost_deg = 180 + ph_vbp_boost
let ugf_vbp_boost_mhz = fu_vbp_boost/1e6
print pm_vbp_boost_deg ugf_vbp_boost_mhz
set pm_vbp_boost = "$&pm_vbp_boost_deg"
* idle
alterparam boost=0
alterparam acn=1
alterparam acp=0
reset
op
let ia_idle_ua = -1e6*i(va)
set iai = "$&ia_idle_ua"
alterparam acn=1
alterparam acp=0
reset
ac dec 20 1 10g
let tl = -v(vbn)/v(vbns)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vbn_idle when tmag=0
meas ac ph_vbn_idle find tph when tmag=0
meas ac gain_vbn_idle_db find tmag at=1
let pm_vbn_idle_deg = 180 + ph_vbn_idle
let ugf_vbn_idle_mhz = fu_vbn_idle/1e6
print pm_vbn_idle_deg ugf_vbn_idle_mhz
set pm_vbn_idle = "$&pm_vbn_idle_deg"
alterparam acn=0
alterparam acp=1
reset
ac dec 20 1 10g
let tl = -v(vbp)/v(vbps)
let tmag = db(tl)
let tph = 180/pi*cph(tl)
meas ac fu_vbp_idle when tmag=0
meas ac ph_vbp_idle find tph when tmag=0
meas ac gain_vbp_idle_db find tmag at=1
let pm_vbp_idle_deg = 180 + ph_vbp_idle
let ugf_vbp_idle_mhz = fu_vbp_idle/1e6
print pm_vbp_idle_deg ugf_vbp_idle_mhz
set pm_vbp_idle = "$&pm_vbp_idle_deg"
* the rows: the smaller margin of the two states
let nb = $pm_vbn_boost
let ni = $pm_vbn_idle
let pb = $pm_vbp_boost
let pi_ = $pm_vbp_idle
let pm_vbn_min = nb
if ni < nb
  let pm_vbn_min = ni
end
let pm_vbp_min = pb
if pi_ < pb
  let pm_vbp_min = pi_
end
* The rows exist only if the forced boost reached the dac's boost node; otherwise the boosted run
* measured the idle state twice. A missing node leaves them undefined, so the rows fail.
let ia_boost_ua = $iab
let ia_idle_ua = $iai
let boost_on = $bol
print ia_boost_ua ia_idle_ua boost_on
if boost_on > 0.5
  let pm_vbn_deg = pm_vbn_min
  let pm_vbp_deg = pm_vbp_min
end
print pm_vbn_deg pm_vbp_deg

.endc
.end
