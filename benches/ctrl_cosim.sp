* ctrl_cosim.sp: counter front on transistors, co-simulated ctrl
* ==================================================================================================
.include $ROOT/build/logic/gurtick_count_front.spice
.include $ROOT/build/logic/gurtick_ctrl_cosim.spice

* ---- Supply and clock ---------------------------------------------------------------------------
.param tclk=4.7n
VDDD  vddd    0  {vddd}
VCLK  clk_s   0  pulse(0 {vddd} 2.35n 50p 50p {tclk/2-50p} {tclk})
RCLK  clk_s   clk     50
VRSTN rstn_s  0  pwl(0 0 10n 0 10.05n {vddd})
RRSTN rstn_s  rst_n   50

* ---- Analog side --------------------------------------------------------------------------------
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

* ---- Logic --------------------------------------------------------------------------------------
* front: bit 0 and PASSED on kit-cell transistors
XFR   pass clr bit0 passed vddd 0 gurtick_count_front
* ctrl with bits 1 to 9 and the COUNT register, in Icarus; START, TRIM and CODE_WR low
XCTL  clk rst_n 0 fired pass done_raw bit0 passed 0 0 rst clr done ovf err load trim_ok trim_err tsel
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
+ trial0 trial1 trial2 trial3 trial4 vddd 0 gurtick_ctrl
XW1   pass     0 cparasitic c=5f
XW2   rst      0 cparasitic c=5f
XW3   clr      0 cparasitic c=10f
XW4   fired    0 cparasitic c=5f
XW5   done_raw 0 cparasitic c=5f
XW6   bit0     0 cparasitic c=3f

.control
set num_threads=1
save v(vddd) v(clk) v(rst) v(clr) v(done) v(done_raw) v(ovf) v(err) v(pass) v(bit0) v(passed)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
tran 100p 460n

* ---- Figures: every measure below must succeed; a failed one voids the run
meas tran vsup find v(vddd) at=1n
let th = vsup/2
* wake_cycles: CLK rising edges from RST_N rising to RST falling, the last included
meas tran t_e1 when v(clk)=$&th rise=1 td=10.1n
meas tran t_rstfall when v(rst)=$&th fall=1
let wake_cycles = floor((t_rstfall - t_e1)/4.7n + 0.5) + 1
* done_delay_cycles: DONE_RAW rising to DONE rising, in CLK periods
meas tran t_draw when v(done_raw)=$&th rise=2
meas tran t_done when v(done)=$&th rise=1
let done_delay_cycles = (t_done - t_draw)/4.7n
* count: COUNT pins at the end; count_run: COUNT pins before DONE (held at 0 while the ring runs)
meas tran c0 find v(count0) at=459n
meas tran c1 find v(count1) at=459n
meas tran c2 find v(count2) at=459n
meas tran c3 find v(count3) at=459n
meas tran c4 find v(count4) at=459n
meas tran c5 find v(count5) at=459n
meas tran c6 find v(count6) at=459n
meas tran c7 find v(count7) at=459n
meas tran c8 find v(count8) at=459n
meas tran c9 find v(count9) at=459n
meas tran m0 max v(count0) from=160n to=316n
meas tran m1 max v(count1) from=160n to=316n
meas tran m2 max v(count2) from=160n to=316n
meas tran m3 max v(count3) from=160n to=316n
meas tran m4 max v(count4) from=160n to=316n
meas tran m5 max v(count5) from=160n to=316n
meas tran m6 max v(count6) from=160n to=316n
meas tran m7 max v(count7) from=160n to=316n
meas tran m8 max v(count8) from=160n to=316n
meas tran m9 max v(count9) from=160n to=316n
let cnt = (c0 gt th)*1 + (c1 gt th)*2 + (c2 gt th)*4 + (c3 gt th)*8 + (c4 gt th)*16 + (c5 gt th)*32 + (c6 gt th)*64 + (c7 gt th)*128 + (c8 gt th)*256 + (c9 gt th)*512
let cmax = (m0 gt th) + (m1 gt th) + (m2 gt th) + (m3 gt th) + (m4 gt th) + (m5 gt th) + (m6 gt th) + (m7 gt th) + (m8 gt th) + (m9 gt th)
let count = cnt
let count_run = cmax
meas tran v_done find v(done) at=459n
meas tran v_ovf find v(ovf) at=459n
meas tran v_err find v(err) at=459n
meas tran v_clr max v(clr) from=160n to=459n
let done = v_done gt th
let ovf = v_ovf gt th
let err = v_err gt th
let clr_run = v_clr gt th
print wake_cycles
print count
print done
print done_delay_cycles
print ovf
print err
print clr_run
print count_run
.endc
.end
