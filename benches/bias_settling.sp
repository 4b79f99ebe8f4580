* ----------------------------------------------------------------------------------------------
* bias_settling.sp: bias lines at the first hit after a wake
* ----------------------------------------------------------------------------------------------

* ---- Supplies and reference ----------------------------------------------------------------------
* The run starts unpowered (uic) and ramps the supplies and the reference in 5 ns: at slow the
* operating point with EN low did not converge (as in the pd bench, design-notes item 43).
VA    vdda  0     pwl(0 0 5n {vdd})
VD    vddd  0     pwl(0 0 5n {vddd})
* IREF from a PMOS-output source on its own supply
VR    vref  0     pwl(0 0 5n {vdd})
IREFB rg    0     pwl(0 0 5n 10u)
XMR1  rg    rg    vref vref sg13_lv_pmos w=4u l=2u
XMR2  iref  rg    vref vref sg13_lv_pmos w=4u l=2u
XCRG  rg    0     cparasitic c=20f

* ---- Stimulus ------------------------------------------------------------------------------------
* EN rises at 10 ns (PD falls with it); CLR is high until 160 ns (the dac no longer boosts on it);
* LOAD writes code 16 at 40 ns.
* The first hit comes about 195 ns after EN: each line's error there against its value at 1 us,
* VBP and VBSP as their gate-source voltage, since their loads sit on VDDA_SW.
VENS  ens   0     pwl(0 0 10n 0 10.05n {vddd})
REN   ens   en    50
VCLS  cls   0     pwl(0 0 5n {vddd} 160n {vddd} 160.05n 0)
RCL   cls   clr   50
VLDS  lds   0     pwl(0 0 40n 0 40.05n {vddd} 45n {vddd} 45.05n 0)
RLD   lds   load  50
VC4S  c4s   0     {vddd}
RC4   c4s   c4    50
RC0   0     c0    50
RC1   0     c1    50
RC2   0     c2    50
RC3   0     c3    50
RT0   0     t0    50
RT1   0     t1    50
RT2   0     t2    50
RT3   0     t3    50
RT4   0     t4    50
RTR   0     trim  50

* ---- Blocks --------------------------------------------------------------------------------------
XPD   en vdda vddd vdda_sw vddd_sw pd rst_n 0 pdsw
XDAC  iref pd clr trim c0 c1 c2 c3 c4 t0 t1 t2 t3 t4 load code0 code1 code2 code3 code4
+     vbn vbn vbp vbp vbsn vbsp vdda vdda_sw 0 dac
XSH   0 out vbsn vbsp vdda_sw 0 shrink

* ---- Line loads --------------------------------------------------------------------------------
* The ring's twelve stages (cells/ring.spice, ring_stage): each starver gate behind its local
* 50 kohm (NMOS w 7 um l 4 um, PMOS w 16 um l 3 um), drain at source as in the resting stage,
* whose gate capacitance is largest; plus 10 fF of wire. Stage 6's gates are the ones measured.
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
.tran 0.1n 1.01u uic

.control
set num_threads=1
save v(vbn) v(vbp) v(vbnl6) v(vbpl6) v(vbsn) v(vbsp) v(vdda_sw) v(vdda) v(code4) i(va)
run
let vsgp   = v(vdda_sw) - v(vbp)
let vsgpl  = v(vdda_sw) - v(vbpl6)
let vsgsp  = v(vdda_sw) - v(vbsp)
meas tran vbn_hit    find v(vbn)   at=195n
meas tran vbn_end    find v(vbn)   at=1000n
meas tran vbnl_hit   find v(vbnl6) at=195n
meas tran vbnl_end   find v(vbnl6) at=1000n
meas tran vbp_hit    find vsgp     at=195n
meas tran vbp_end    find vsgp     at=1000n
meas tran vbpl_hit   find vsgpl    at=195n
meas tran vbpl_end   find vsgpl    at=1000n
meas tran vbsn_hit   find v(vbsn)  at=195n
meas tran vbsn_end   find v(vbsn)  at=1000n
meas tran vbsp_hit   find vsgsp    at=195n
meas tran vbsp_end   find vsgsp    at=1000n
meas tran code4_end  find v(code4) at=1000n
meas tran vdda_end   find v(vdda)  at=1000n
* supply and reference currents while idle and armed (CLR low), and while boosted
meas tran ia_run     avg i(va) from=600n to=1000n
meas tran ia_boost   avg i(va) from=100n to=150n
meas tran ia_end     avg i(va) from=900n to=1000n
* Errors as magnitudes: the line at the dac and a starver gate behind its local resistor, the
* larger of the two; VBP and VBSP as gate-source voltages, since their loads sit on VDDA_SW.
let vbn_line_mv  = 1000*abs(vbn_hit - vbn_end)
let vbn_gate_mv  = 1000*abs(vbnl_hit - vbnl_end)
let vbp_line_mv  = 1000*abs(vbp_hit - vbp_end)
let vbp_gate_mv  = 1000*abs(vbpl_hit - vbpl_end)
let vbn_err_mv   = vbn_line_mv
if vbn_gate_mv > vbn_line_mv
  let vbn_err_mv = vbn_gate_mv
end
let vbp_err_mv   = vbp_line_mv
if vbp_gate_mv > vbp_line_mv
  let vbp_err_mv = vbp_gate_mv
end
let vbsn_err_mv  = 1000*abs(vbsn_hit - vbsn_end)
let vbsp_err_mv  = 1000*abs(vbsp_hit - vbsp_end)
* The dac's wake boost ends on its own timer (about 300 ns at typical). Still on near 1 us, the
* errors would compare the boosted state with itself, so they are then set to fail.
let boost_left   = ia_end/ia_boost
if boost_left > 0.5
  let vbn_err_mv  = 1000
  let vbp_err_mv  = 1000
  let vbsn_err_mv = 1000
  let vbsp_err_mv = 1000
end
* IREF (10 uA) comes from the reference's own supply; it counts against the bias budget
let i_run_ua     = -1e6*ia_run + 10
let i_boost_ua   = -1e6*ia_boost + 10
let e_1500ns_pj  = i_run_ua*1e-6*vdda_end*1.5e-6*1e12
let code_read    = code4_end/vdda_end
print vbn_err_mv vbp_err_mv vbsn_err_mv vbsp_err_mv
print vbn_line_mv vbn_gate_mv vbp_line_mv vbp_gate_mv
print vbn_end vbp_end vbsn_end vbsp_end
print i_run_ua i_boost_ua e_1500ns_pj code_read boost_left
.endc
.end
