* passbuf.spice: pass buffer and pass watchdog on the ring tap
* ==================================================================================================

* Figures beside the devices: tables/gmid_{nmos,pmos}_{corner}.csv at 1.2 V. L 0.13 um: NMOS
* 352 uA/um, PMOS 173 uA/um, gate 1.9 and 1.55 fF/um. L 2 um: NMOS 67 uA/um, gate 11 fF/um2.
* "Minimum" is NMOS w=0.15u with PMOS w=0.3u, l=0.13u: 2:1 for equal edges from those currents.

.subckt passbuf IN PASS FIRED CLR PD VBN VDDA_SW VSS DONE_RAW

* ---- Schmitt trigger -----------------------------------------------------------------------------
* y = NOT IN; three gates on the tap, 0.96 fF
* Thresholds 0.55/0.35 V typical, 0.60/0.22 slow, 0.54/0.42 fast
XSP1  sp    IN    VDDA_SW VDDA_SW sg13_lv_pmos w=0.22u l=0.13u $ input load 0.34 fF (gmid_pmos_typical)
XSP2  y     IN    sp      VDDA_SW sg13_lv_pmos w=0.22u l=0.13u $ as XSP1
XSP3  sp    y     VSS     VDDA_SW sg13_lv_pmos w=0.15u l=0.13u $ feedback: minimum, sets the lower threshold
XSN1  y     IN    VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ input load 0.28 fF (gmid_nmos_typical)

* s = IN, sharp; sb = NOT s
XBP   s     y     VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum: the Schmitt's only load
XBN   s     y     VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XBBP  sb    s     VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XBBN  sb    s     VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum

* ---- Width latch ---------------------------------------------------------------------------------
* NOR latch, set by s. It is cleared once its own delayed output d is high and s is low, and by
* PD or CLR, so no input can leave it set.
* qn = NOR(s, q)
XLAP1 la1   s     VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XLAP2 qn    q     la1     VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XLAN1 qn    s     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ set: 2x minimum, takes a 0.1 ns s pulse at slow
XLAN2 qn    q     VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
* q = NOR(qn, rst)
XLBP1 lb1   rst   VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XLBP2 q     qn    lb1     VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XLBN1 q     qn    VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XLBN2 q     rst   VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum

* rstn = NOT((d AND sb) OR PD OR CLR)
XRP1  rp1   d     VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum: reset timing is not critical
XRP2  rp1   sb    VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XRP3  rp2   PD    rp1     VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XRP4  rstn  CLR   rp2     VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XRN1  rstn  d     rn1     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XRN2  rn1   sb    VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XRN3  rstn  PD    VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XRN4  rstn  CLR   VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XRIP  rst   rstn  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XRIN  rst   rstn  VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum

* ---- Minimum width -------------------------------------------------------------------------------
* d = q delayed on its rise only. Node a falls through the long NMOS after q rises and rises at
* once after q falls, so the latch is ready again one gate delay after PASS falls.
XDP   a     q       VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum: fast recovery
XDN   a     q       dw      VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum: small load on q
XDW   dw    VDDA_SW VSS     VSS     sg13_lv_nmos w=0.15u l=2u    $ 10 uA at each corner (L 2 um, gmid_nmos_*)
XDC   VSS   a       VSS     VSS     sg13_lv_nmos w=0.3u  l=1u    $ gate capacitor 3.3 fF: PASS at least 0.57 ns
XEP   d     a       VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XEN   d     a       VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XDIP  dn    d       VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XDIN  dn    d       VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum

* ---- PASS ----------------------------------------------------------------------------------------
* PASS = NOR(pn, PD), pn = NOT q: PASS follows the latch alone, and PD holds it low
XPIP  pn    q     VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum: small load on q
XPIN  pn    q     VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XPP1  pp1   PD    VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u  l=0.13u $ 2-stack: 50 ps into 8 fF (173 uA/um)
XPP2  PASS  pn    pp1     VDDA_SW sg13_lv_pmos w=1.2u  l=0.13u $ as XPP1
XPN1  PASS  pn    VSS     VSS     sg13_lv_nmos w=0.4u  l=0.13u $ fall matches the stacked rise (352 uA/um)
XPN2  PASS  PD    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ power-down clamp
XPW   PASS  VSS   cparasitic c=1f                                $ wire estimate inside the block

* ---- Restart one-shot ----------------------------------------------------------------------------
* rsn pulses low on each rising edge of PASS (until dn falls) and of FIRED (until fdn falls).
* Edges, not levels: a PASS or FIRED held high cannot hold the ramp in reset.
* fdn = FIRED delayed, inverted
XFAP  f1    FIRED VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XFAN  f1    FIRED VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XFBP  f2    f1    VDDA_SW VDDA_SW sg13_lv_pmos w=0.15u l=2u    $ 0.8 ns pulse: full precharge from 0 V (gmid_pmos_typical)
XFBN  f2    f1    VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
XFCP  fdn   f2    VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XFCN  fdn   f2    VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum
* rsn = NOT((PASS AND dn) OR (FIRED AND fdn))
XOP1  oc1   PASS  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum: the pulse's end is not critical
XOP2  oc1   dn    VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XOP3  rsn   FIRED oc1     VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XOP4  rsn   fdn   oc1     VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XON1  rsn   PASS  oc2     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ 2-stack: the 2 fF precharge gate down in 30 ps
XON2  oc2   dn    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ as XON1
XON3  rsn   FIRED oc3     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ as XON1
XON4  oc3   fdn   VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ as XON1
* rs = NOT rsn
XOIP  rs    rsn   VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u $ minimum
XOIN  rs    rsn   VSS     VSS     sg13_lv_nmos w=0.15u l=0.13u $ minimum

* ---- Watchdog ramp -------------------------------------------------------------------------------
* rsn precharges ramp to the rail; it then falls at a current of the ring's VBN starvers, so
* the timeout scales with the loop delay. A restart from an expired ramp (FIRED) runs up to
* 0.35 ns shorter than one between passes: the stack's inner nodes start from 0 V.
XWPC  ramp  rsn   VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u $ precharge: 20 fF from 0 V in 0.25 ns (173 uA/um)
XWS1  ramp  VBN   ws1     VSS     sg13_lv_nmos w=0.3u  l=2.5u  $ four in series: 1.2 uA at the starvers' VBN (10 uA/um at L 4 um), sigma 1 %
XWS2  ws1   VBN   ws2     VSS     sg13_lv_nmos w=0.3u  l=2.5u  $ as XWS1
XWS3  ws2   VBN   ws3     VSS     sg13_lv_nmos w=0.3u  l=2.5u  $ as XWS1
XWS4  ws3   VBN   VSS     VSS     sg13_lv_nmos w=0.3u  l=2.5u  $ as XWS1
XWC   VSS   ramp  VSS     VSS     sg13_lv_nmos w=0.59u l=2u    $ gate capacitor 13 fF (11 fF/um2): sets the timeout
XWPD  ramp  PD    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ power-down clamp

* ---- Expiry detector -----------------------------------------------------------------------------
* k rises once ramp is 0.7 V below the rail (XKP against the 5.4 uA load). kn then opens the load,
* so k stays high, with no current, until rs clears it.
XKP   k     ramp  VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u  l=0.18u $ trips at 9 uA/um, VGS 0.58 V (gmid_pmos_typical)
XKL   k     VBN   kl      VSS     sg13_lv_nmos w=0.54u l=4u    $ load: 5.4 uA at the starvers' VBN
XKS   kl    kn    VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ opens the load once tripped
XKR   k     rs    VSS     VSS     sg13_lv_nmos w=0.6u  l=0.13u $ restart clear: 2x XKP fully on
XKIP  kn    k     VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u  l=0.13u $ 2x minimum for the slow k
XKIN  kn    k     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u $ 2x minimum

* ---- DONE_RAW ------------------------------------------------------------------------------------
* DONE_RAW = NOR(kn, PD, CLR). After CLR falls it shows the ramp as it is: high (expired) until
* the next rising FIRED or PASS.
XNP1  np1      PD  VDDA_SW VDDA_SW sg13_lv_pmos w=0.9u l=0.13u $ 3-stack of 3x minimum
XNP2  np2      CLR np1     VDDA_SW sg13_lv_pmos w=0.9u l=0.13u $ as XNP1
XNP3  DONE_RAW kn  np2     VDDA_SW sg13_lv_pmos w=0.9u l=0.13u $ as XNP1
XNN1  DONE_RAW kn  VSS     VSS     sg13_lv_nmos w=0.3u l=0.13u $ 2x minimum
XNN2  DONE_RAW PD  VSS     VSS     sg13_lv_nmos w=0.3u l=0.13u $ 2x minimum
XNN3  DONE_RAW CLR VSS     VSS     sg13_lv_nmos w=0.3u l=0.13u $ 2x minimum

.ends passbuf
