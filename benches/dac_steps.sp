* dac_steps.sp: trim-leg currents of the dac at codes 0 to 31
* ==================================================================================================

* ---- Supplies and reference ----------------------------------------------------------------------
VA    vdda  0     {vdd}
VD    vddd  0     {vddd}
* IREF from a PMOS-output source on its own supply
VR    vref  0     {vdd}
IREFB rg    0     10u
XMR1  rg    rg    vref vref sg13_lv_pmos w=4u l=2u
XMR2  iref  rg    vref vref sg13_lv_pmos w=4u l=2u
XCRG  rg    0     cparasitic c=20f

* the switched rail through 1 ohm, as the header gives it while enabled
VSWS  vsws  0     {vdd}
RSW   vsws  vdda_sw 1

* ---- Controls ------------------------------------------------------------------------------------
* PD low, CLR low, TRIM high: the legs follow T[4:0], set per code by alterparam.
.param b0=0 b1=0 b2=0 b3=0 b4=0
RPD   0     pd    50
RCL   0     clr   50
VTRS  trs   0     {vddd}
RTR   trs   trim  50
RLD   0     load  50
RC0   0     c0    50
RC1   0     c1    50
RC2   0     c2    50
RC3   0     c3    50
RC4   0     c4    50
VT0S  t0s   0     {b0*vddd}
RT0   t0s   t0    50
VT1S  t1s   0     {b1*vddd}
RT1   t1s   t1    50
VT2S  t2s   0     {b2*vddd}
RT2   t2s   t2    50
VT3S  t3s   0     {b3*vddd}
RT3   t3s   t3    50
VT4S  t4s   0     {b4*vddd}
RT4   t4s   t4    50

* ---- Blocks --------------------------------------------------------------------------------------
XDAC  iref pd clr trim c0 c1 c2 c3 c4 t0 t1 t2 t3 t4 load code0 code1 code2 code3 code4
+     vbn vbn vbp vbp vbsn vbsp vdda vdda_sw 0 dac
XLN   vbn   0     cparasitic c=2p
XLP   vbp   vdda_sw cparasitic c=4p
* Copies of the dac's two line diodes, each held at its line's voltage on gate and drain: each
* carries its diode's current, the trim-leg current the code sets (the leading-edge leg rises with
* the code, the trailing-edge leg falls).
EPN   dnx   0     vbsn    0       1
VPN   dnx   dn    0
XPRN  dn    vbsn  0       0       sg13_lv_nmos w=0.4u l=1u
EPP   dpx   0     vbsp    0       1
VPP   dp    dpx   0
XPRP  dp    vbsp  vdda_sw vdda_sw sg13_lv_pmos w=0.8u l=1u

* ---- Analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
* code 0
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n0 = "$&inn"
set p0 = "$&ipp"
* code 1
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n1 = "$&inn"
set p1 = "$&ipp"
* code 2
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n2 = "$&inn"
set p2 = "$&ipp"
* code 3
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n3 = "$&inn"
set p3 = "$&ipp"
* code 4
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n4 = "$&inn"
set p4 = "$&ipp"
* code 5
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n5 = "$&inn"
set p5 = "$&ipp"
* code 6
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n6 = "$&inn"
set p6 = "$&ipp"
* code 7
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n7 = "$&inn"
set p7 = "$&ipp"
* code 8
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n8 = "$&inn"
set p8 = "$&ipp"
* code 9
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n9 = "$&inn"
set p9 = "$&ipp"
* code 10
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n10 = "$&inn"
set p10 = "$&ipp"
* code 11
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n11 = "$&inn"
set p11 = "$&ipp"
* code 12
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n12 = "$&inn"
set p12 = "$&ipp"
* code 13
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n13 = "$&inn"
set p13 = "$&ipp"
* code 14
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n14 = "$&inn"
set p14 = "$&ipp"
* code 15
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=0
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n15 = "$&inn"
set p15 = "$&ipp"
* code 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n16 = "$&inn"
set p16 = "$&ipp"
* code 17
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n17 = "$&inn"
set p17 = "$&ipp"
* code 18
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n18 = "$&inn"
set p18 = "$&ipp"
* code 19
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n19 = "$&inn"
set p19 = "$&ipp"
* code 20
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n20 = "$&inn"
set p20 = "$&ipp"
* code 21
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n21 = "$&inn"
set p21 = "$&ipp"
* code 22
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n22 = "$&inn"
set p22 = "$&ipp"
* code 23
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=0
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n23 = "$&inn"
set p23 = "$&ipp"
* code 24
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n24 = "$&inn"
set p24 = "$&ipp"
* code 25
alterparam b0=1
alterparam b1=0
alterparam b2=0
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n25 = "$&inn"
set p25 = "$&ipp"
* code 26
alterparam b0=0
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n26 = "$&inn"
set p26 = "$&ipp"
* code 27
alterparam b0=1
alterparam b1=1
alterparam b2=0
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n27 = "$&inn"
set p27 = "$&ipp"
* code 28
alterparam b0=0
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n28 = "$&inn"
set p28 = "$&ipp"
* code 29
alterparam b0=1
alterparam b1=0
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n29 = "$&inn"
set p29 = "$&ipp"
* code 30
alterparam b0=0
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n30 = "$&inn"
set p30 = "$&ipp"
* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let inn = 1e9*i(vpn)
let ipp = 1e9*i(vpp)
set n31 = "$&inn"
set p31 = "$&ipp"
* ---- figures ----
let n = vector(32)
let p = vector(32)
let n[0] = $n0
let p[0] = $p0
let n[1] = $n1
let p[1] = $p1
let n[2] = $n2
let p[2] = $p2
let n[3] = $n3
let p[3] = $p3
let n[4] = $n4
let p[4] = $p4
let n[5] = $n5
let p[5] = $p5
let n[6] = $n6
let p[6] = $p6
let n[7] = $n7
let p[7] = $p7
let n[8] = $n8
let p[8] = $p8
let n[9] = $n9
let p[9] = $p9
let n[10] = $n10
let p[10] = $p10
let n[11] = $n11
let p[11] = $p11
let n[12] = $n12
let p[12] = $p12
let n[13] = $n13
let p[13] = $p13
let n[14] = $n14
let p[14] = $p14
let n[15] = $n15
let p[15] = $p15
let n[16] = $n16
let p[16] = $p16
let n[17] = $n17
let p[17] = $p17
let n[18] = $n18
let p[18] = $p18
let n[19] = $n19
let p[19] = $p19
let n[20] = $n20
let p[20] = $p20
let n[21] = $n21
let p[21] = $p21
let n[22] = $n22
let p[22] = $p22
let n[23] = $n23
let p[23] = $p23
let n[24] = $n24
let p[24] = $p24
let n[25] = $n25
let p[25] = $p25
let n[26] = $n26
let p[26] = $p26
let n[27] = $n27
let p[27] = $p27
let n[28] = $n28
let p[28] = $p28
let n[29] = $n29
let p[29] = $p29
let n[30] = $n30
let p[30] = $p30
let n[31] = $n31
let p[31] = $p31
let n_lo = n[0,30]
let n_hi = n[1,31]
let p_lo = p[0,30]
let p_hi = p[1,31]
* a step in the direction the code moves each leg; the smaller over both legs
let n_step = n_hi - n_lo
let p_step = p_lo - p_hi
let min_step_n_na = vecmin(n_step)
let min_step_p_na = vecmin(p_step)
let min_step_na = min_step_n_na
if min_step_p_na < min_step_n_na
  let min_step_na = min_step_p_na
end
let max_step_n_na = vecmax(n_step)
let lead_leg_code0_ua = n[0]/1000
let lead_leg_code31_ua = n[31]/1000
let trail_leg_code0_ua = p[0]/1000
let trail_leg_code31_ua = p[31]/1000
print min_step_na min_step_n_na min_step_p_na max_step_n_na
print lead_leg_code0_ua lead_leg_code31_ua trail_leg_code0_ua trail_leg_code31_ua
.endc
.end
