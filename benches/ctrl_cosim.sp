* ctrl_cosim: the transistor-level ripple counter and the co-simulated ctrl
* The counter is build/logic/gurtick_counter.spice on the kit's cells; the ctrl is
* build/logic/gurtick_ctrl_cosim.spice, its synthesised gate-level netlist run in Icarus through
* ngspice's d_cosim (adc_bridge in at vddd/2, dac_bridge and kit buffers out, bridge delays 10 ps).
* Stimulus: CLK 4.7 ns, RST_N rising at 10 ns, FIRED rising at 170 ns (after the wake), then a burst
* of 21 PASS pulses 6.6 ns apart, 1 ns wide, from 175 ns; the last one ends at 308 ns.
* Figures: wake_cycles (CLK rising edges from RST_N rising to RST falling, the last included),
* count (COUNT at the end), done (DONE at the end), done_delay_cycles (from the end of the last
* PASS to DONE rising, in CLK periods), ovf, err, clr_run (CLR high at any time in the run, 0 or 1).
* Every .meas here feeds a printed parameter, so a failed one voids the run; none may fail.
.include $ROOT/build/logic/gurtick_counter.spice
.include $ROOT/build/logic/gurtick_ctrl_cosim.spice
.param tclk=4.7n
VDDD vddd 0 {vddd}
VCLK clk_s 0 pulse(0 {vddd} 2.35n 50p 50p {tclk/2-50p} {tclk})
RCLK clk_s clk 50
VRSTN rstn_s 0 pwl(0 0 10n 0 10.05n {vddd})
RRSTN rstn_s rst_n 50
VFIRED fired_s 0 pwl(0 0 170n 0 170.05n {vddd})
RFIRED fired_s fired 50
VPASS pass_s 0 pwl(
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
RPASS pass_s pass 50
XCNT pass clr count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 passed vddd 0 gurtick_counter
XCTL clk rst_n 0 fired pass passed count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 0 0 rst clr done ovf err load
+ trim_ok trim_err tsel trial0 trial1 trial2 trial3 trial4 vddd 0 gurtick_ctrl
XW1 pass 0 cparasitic c=5f
XW2 rst 0 cparasitic c=5f
XW3 clr 0 cparasitic c=10f
XW4 fired 0 cparasitic c=5f
.options savecurrents=0
.save v(clk) v(rst_n) v(rst) v(clr) v(done) v(ovf) v(err) v(pass) v(passed) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) v(count8) v(count9)
.tran 100p 460n
.meas tran t_e1 when v(clk)={vddd/2} rise=1 td=10.1n
.meas tran t_rstfall when v(rst)={vddd/2} fall=1
.meas tran wake_cycles param='floor((t_rstfall-t_e1)/tclk+0.5)+1'
.meas tran t_done when v(done)={vddd/2} rise=1
.meas tran done_delay_cycles param='(t_done-308.025n)/tclk'
.meas tran c0 find v(count0) at=459n
.meas tran c1 find v(count1) at=459n
.meas tran c2 find v(count2) at=459n
.meas tran c3 find v(count3) at=459n
.meas tran c4 find v(count4) at=459n
.meas tran c5 find v(count5) at=459n
.meas tran c6 find v(count6) at=459n
.meas tran c7 find v(count7) at=459n
.meas tran c8 find v(count8) at=459n
.meas tran c9 find v(count9) at=459n
.meas tran count param='1*(c0>vddd/2)+2*(c1>vddd/2)+4*(c2>vddd/2)+8*(c3>vddd/2)+16*(c4>vddd/2)+32*(c5>vddd/2)+64*(c6>vddd/2)+128*(c7>vddd/2)+256*(c8>vddd/2)+512*(c9>vddd/2)'
.meas tran v_done find v(done) at=459n
.meas tran done param='v_done>vddd/2'
.meas tran v_ovf find v(ovf) at=459n
.meas tran ovf param='v_ovf>vddd/2'
.meas tran v_err find v(err) at=459n
.meas tran err param='v_err>vddd/2'
.meas tran v_clr max v(clr) from=160n to=459n
.meas tran clr_run param='v_clr>vddd/2'
.end
