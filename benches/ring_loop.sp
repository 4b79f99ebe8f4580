* ring_loop bench: loop shrink, loop delay and crossing of the ring
* ==================================================================================================

* ---- Bias ----------------------------------------------------------------------------------------
* Bench replicas of the starvers at their current density, loaded by the ring's own gates.
* VBN: a diode of the NMOS starver's size at 38 uA; VBP: an NMOS copy of it into a PMOS diode of
* twice the PMOS starver's size (19 uA in the starver). The shrink element's lines come from
* bench diodes of its starvers' size; their currents set a loop shrink near 25 ps.
.param ibn=38u ibsn=45u ibsp=13u
vbias  vba  0 {vdd}
ibn    vba  vbn {ibn}
xdn    vbn  vbn 0   0   sg13_lv_nmos w=4.2u  l=4u ng=2
xmn    vbp  vbn 0   0   sg13_lv_nmos w=4.2u  l=4u ng=2
xdp    vbp  vbp vba vba sg13_lv_pmos w=11.2u l=3u ng=2
ibsn   vba  vbsn {ibsn}
xdsn   vbsn vbsn 0   0   sg13_lv_nmos w=2u   l=1u
ibsp   vbsp 0   {ibsp}
xdsp   vbsp vbsp vba vba sg13_lv_pmos w=4u   l=1u

* ---- Ring and shrink element --------------------------------------------------------------------
* Ring and shrink element alone on vsup, so its charge is the pair's.
vsup   vdda 0 {vdd}
xring  inj fb out clr vbn vbp vdda 0 ring
xshr   out fb vbsn vbsp vdda 0 shrink
xload  out 0 cparasitic c=5f

* ---- Stimulus -----------------------------------------------------------------------------------
* CLR high for 5 ns from a filled ring (the operating point), then a 1.5 ns pulse at 8 ns, CLR
* from 70 to 85 ns with the pulse still running, then a 4 ns pulse at 110 ns. 50 ohm, 50 ps edges.
vinj   injs 0 pwl(0 0 8n 0 8.05n {vdd} 9.55n {vdd} 9.6n 0 110n 0 110.05n {vdd} 114.05n {vdd} 114.1n 0)
rinj   injs inj 50
vclr   clrs 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 70n 0 70.05n {vdd} 85n {vdd} 85.05n 0)
rclr   clrs clr 50

* ---- Trip point ---------------------------------------------------------------------------------
* A copy of the stage's trip inverter, swept in DC after the transient
vtrip  strip 0 0.6
xtrip  strip ttrip vdda 0 ring_trip

* ---- Analysis -----------------------------------------------------------------------------------
.tran 5p 180n 0 10p

.control
set num_threads=1
save v(vdda) v(out) v(clr) v(ttrip) v(xring.n6) v(xring.t6) v(xring.xs6.s) v(vbn) v(vbp) i(vsup)
run

* ---- Measures -----------------------------------------------------------------------------------
meas tran vsupply find v(vdda) at=1n
let th = vsupply/2
meas tran vbn_v   find v(vbn) at=7n
meas tran vbp_v   find v(vbp) at=7n
* filled ring at the operating point, cleared by 5 ns of CLR
meas tran fill_cleared_v max v(out) from=4n to=7.9n
* running pulse cleared by CLR at 70 ns
meas tran run_cleared_v  max v(out) from=72n to=109n

* pulse 1 at OUT: passes 2 to 7, before the clear; a pulse that died or filled fails the run
meas tran ra2 when v(out)=$&th rise=2 to=70n
meas tran fa2 when v(out)=$&th fall=2 to=70n
meas tran ra7 when v(out)=$&th rise=7 to=70n
meas tran fa7 when v(out)=$&th fall=7 to=70n
* pulse 2 at OUT: passes 2 to 7
meas tran rb2 when v(out)=$&th rise=2 from=105n
meas tran fb2 when v(out)=$&th fall=2 from=105n
meas tran rb7 when v(out)=$&th rise=7 from=105n
meas tran fb7 when v(out)=$&th fall=7 from=105n
let shrink_narrow_ps = 1e12*((fa2-ra2)-(fa7-ra7))/5
let shrink_wide_ps   = 1e12*((fb2-rb2)-(fb7-rb7))/5
let shrink_ps        = (shrink_narrow_ps+shrink_wide_ps)/2
let loop_ns          = 1e9*(ra7-ra2)/5
let width_narrow_ns  = 1e9*(fa2-ra2)
let width_wide_ns    = 1e9*(fb2-rb2)

* supply charge of ring and shrink element over passes 2 to 7 of the 4 ns pulse
meas tran q_run  integ i(vsup) from=$&rb2 to=$&rb7
meas tran q_idle integ i(vsup) from=95n to=105n
let e_pass_pj = -1e12*vsupply*(q_run - q_idle*(rb7-rb2)/10n)/5
let e_conv_pj = 200*e_pass_pj

* crossing at stage 6 on pass 3 of pulse 1: s when the trip output crosses mid-supply, both edges
meas tran tcr when v(xring.t6)=$&th fall=3
meas tran tcf when v(xring.t6)=$&th rise=3
meas tran s_rise find v(xring.xs6.s) at=$&tcr
meas tran s_fall find v(xring.xs6.s) at=$&tcf
set thv = $&th
dc vtrip 0 1.4 1m
meas dc vtrip_v when v(ttrip)=$thv
setplot tran1
let vtrip_v = dc1.vtrip_v
let cross_rise_mv = 1000*(s_rise - vtrip_v)
let cross_fall_mv = 1000*(vtrip_v - s_fall)
let cross_max_mv  = max(abs(cross_rise_mv), abs(cross_fall_mv))

echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "loop_ns = $&loop_ns"
echo "width_narrow_ns = $&width_narrow_ns"
echo "width_wide_ns = $&width_wide_ns"
echo "shrink_narrow_ps = $&shrink_narrow_ps"
echo "shrink_wide_ps = $&shrink_wide_ps"
echo "shrink_ps = $&shrink_ps"
echo "e_pass_pj = $&e_pass_pj"
echo "e_conv_pj = $&e_conv_pj"
echo "fill_cleared_v = $&fill_cleared_v"
echo "run_cleared_v = $&run_cleared_v"
echo "trip_v = $&vtrip_v"
echo "cross_rise_mv = $&cross_rise_mv"
echo "cross_fall_mv = $&cross_fall_mv"
echo "cross_max_mv = $&cross_max_mv"
.endc
.end
