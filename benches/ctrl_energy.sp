* ctrl_energy: the ctrl's energy in one conversion, on kit-cell transistors
* ----------------------------------------------------------------------------------------------
* Run by benches/macro.py, which puts the kit's models, .temp and the parameters vdd and vddd
* in front of this deck and replaces $ROOT.
.include $ROOT/build/logic/gurtick_ctrl.spice
.param tclk=4.7n
VDDD  vddd    0  {vddd}
VCLK  clk_s   0  pulse(0 {vddd} 2.35n 50p 50p {tclk/2-50p} {tclk})
RCLK  clk_s   clk     50
VRSTN rstn_s  0  pwl(0 0 10n 0 10.05n {vddd})
RRSTN rstn_s  rst_n   50

* ---- Analog side, as the macro drives it --------------------------------------------------------------------------------
* RST and CLR fall at 157.5 ns (32nd CLK edge). The watchdog, run out after arming, raises DONE_RAW
* at 167.4 ns; FIRED at 170 ns restarts it (DONE_RAW low at 170.1 ns). 21 PASS pulses, 6.6 ns
* apart and 1 ns wide, from 175 ns; the last rises at 307 ns, and DONE_RAW rises 1.5 loop delays
* later, at 316.9 ns.
VFIRED fired_s 0 pwl(0 0 170n 0 170.05n {vddd})
RFIRED fired_s fired 50
VDRAW draw_s  0 pwl(0 0 167.4n 0 167.45n {vddd} 170.1n {vddd} 170.15n 0 316.9n 0 316.95n {vddd})
RDRAW draw_s  done_raw 50
VPASS pass_s  0 pwl(
+ 0 0 175.00n 0 175.05n {vddd} 176.00n {vddd} 176.05n 0 181.60n 0
+ 181.65n {vddd} 182.60n {vddd} 182.65n 0 188.20n 0 188.25n {vddd} 189.20n {vddd}
+ 189.25n 0 194.80n 0 194.85n {vddd} 195.80n {vddd} 195.85n 0 201.40n 0
+ 201.45n {vddd} 202.40n {vddd} 202.45n 0 208.00n 0 208.05n {vddd} 209.00n {vddd}
+ 209.05n 0 214.60n 0 214.65n {vddd} 215.60n {vddd} 215.65n 0 221.20n 0
+ 221.25n {vddd} 222.20n {vddd} 222.25n 0 227.80n 0 227.85n {vddd} 228.80n {vddd}
+ 228.85n 0 234.40n 0 234.45n {vddd} 235.40n {vddd} 235.45n 0 241.00n 0
+ 241.05n {vddd} 242.00n {vddd} 242.05n 0 247.60n 0 247.65n {vddd} 248.60n {vddd}
+ 248.65n 0 254.20n 0 254.25n {vddd} 255.20n {vddd} 255.25n 0 260.80n 0
+ 260.85n {vddd} 261.80n {vddd} 261.85n 0 267.40n 0 267.45n {vddd} 268.40n {vddd}
+ 268.45n 0 274.00n 0 274.05n {vddd} 275.00n {vddd} 275.05n 0 280.60n 0
+ 280.65n {vddd} 281.60n {vddd} 281.65n 0 287.20n 0 287.25n {vddd} 288.20n {vddd}
+ 288.25n 0 293.80n 0 293.85n {vddd} 294.80n {vddd} 294.85n 0 300.40n 0
+ 300.45n {vddd} 301.40n {vddd} 301.45n 0 307.00n 0 307.05n {vddd} 308.00n {vddd}
+ 308.05n 0 )
RPASS pass_s  pass 50

VBIT bit_s 0 pwl(0 0 175.00n 0.0 175.05n {vddd} 181.60n {vddd} 181.65n 0.0 188.20n 0.0 188.25n {vddd} 194.80n {vddd} 194.85n 0.0 201.40n 0.0 201.45n {vddd} 208.00n {vddd} 208.05n 0.0 214.60n 0.0 214.65n {vddd} 221.20n {vddd} 221.25n 0.0 227.80n 0.0 227.85n {vddd} 234.40n {vddd} 234.45n 0.0 241.00n 0.0 241.05n {vddd} 247.60n {vddd} 247.65n 0.0 254.20n 0.0 254.25n {vddd} 260.80n {vddd} 260.85n 0.0 267.40n 0.0 267.45n {vddd} 274.00n {vddd} 274.05n 0.0 280.60n 0.0 280.65n {vddd} 287.20n {vddd} 287.25n 0.0 293.80n 0.0 293.85n {vddd} 300.40n {vddd} 300.45n 0.0 307.00n 0.0 307.05n {vddd})
RBIT bit_s bit0 50
VPSD psd_s 0 pwl(0 0 175.1n 0 175.15n {vddd})
RPSD psd_s passed 50

XCTL  clk rst_n 0 fired pass done_raw bit0 passed 0 0 rst clr done ovf err load trim_ok trim_err tsel
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ trial0 trial1 trial2 trial3 trial4 vddd 0 gurtick_ctrl
XW2   rst      0 cparasitic c=5f
XW3   clr      0 cparasitic c=10f
.options savecurrents=0
.save v(clk) v(done) v(err) v(count0) v(count2) v(count4) v(xctl.n_gclk) i(vddd)
.tran 100p 440n
.meas tran q_conv integ i(vddd) from=169.5n to=345n
.meas tran i_idle avg i(vddd) from=350n to=439n
.meas tran e_conv_pj param='-(q_conv - i_idle*175.5n)*vddd*1e12'
.meas tran e_idle_fj_per_cycle param='-i_idle*vddd*tclk*1e15'
.meas tran t_done when v(done)=0.6 rise=1
.meas tran c0 find v(count0) at=439n
.meas tran c2 find v(count2) at=439n
.meas tran c4 find v(count4) at=439n
.meas tran v_err find v(err) at=439n
.end
