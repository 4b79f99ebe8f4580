* former bench: INJ width against the HIT-to-CLK interval, re-arm, EDGE, clock gating and energy
* HIT, CLK and RST come from 50 ohm sources with 50 ps edges; CLK period 4.7 ns. Seven rounds of
* 18.8 ns, each: RST high, RST falls at +2.5 ns, HIT rises 'interval' before the CLK edge at +14.1 ns,
* RST rises at +17 ns. Intervals (ns): round 0 2 (re-arm case), then 0.3 1 2 3 4 4.75.
* 4.75 ns is the longest interval used: a HIT 4.75 ns before an edge is 50 ps before the edge one
* period earlier, which is inside the dead zone (T_dz >= 0.12 ns) at every corner, so that edge is
* declined; an interval of 5 ns is not possible with a 4.7 ns clock and a dead zone under 0.3 ns.
* Round 0 is the armed-high case: HIT rises 1.5 ns before RST falls and stays high 5 ns; no INJ and
* no FIRED may appear until HIT has gone low and risen again (at 12.1 ns, a 2 ns interval).
* Every .meas here feeds a printed parameter, so a failed one voids the run; none may fail.
* Figures: t0_min_ns, t0_max_ns, t0_spread_ps (INJ width minus interval over the seven rounds);
* armed_high_inj, armed_high_fired (1 if INJ or FIRED rose above vdd/2 while HIT was high across the
* release of RST and until 12 ns, else 0); edge_delay_min/max_ns (stop CLK edge to EDGE rise);
* t0_interval_spread_ps (rounds 1 to 6 only, the interval sweep); fired_delay_max_ns (HIT to FIRED); clk_after_stop (1 if the gated clock c2 rose after the stop edge);
* e_conv_pj (energy from the former's supply over the 18.8 ns round of the 4.75 ns interval, RST
* release to RST release, leakage included) and e_conv_max_pj (largest over the rounds).
.param rout=50
vsup vsw 0 {vdd}
vclks clks 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rclk clks clk {rout}
vhits hits 0 pwl(
+ 0.000n 0 1.000n 0 1.050n {vdd} 6.000n {vdd} 6.050n 0 12.100n 0
+ 12.150n {vdd} 13.600n {vdd} 13.650n 0 32.600n 0 32.650n {vdd} 34.100n {vdd}
+ 34.150n 0 50.700n 0 50.750n {vdd} 52.200n {vdd} 52.250n 0 68.500n 0
+ 68.550n {vdd} 70.000n {vdd} 70.050n 0 86.300n 0 86.350n {vdd} 87.800n {vdd}
+ 87.850n 0 104.100n 0 104.150n {vdd} 105.600n {vdd} 105.650n 0 122.150n 0
+ 122.200n {vdd} 123.650n {vdd} 123.700n 0 )
rhit hits hit {rout}
vrsts rsts 0 pwl(
+ 0.000n {vdd} 2.500n {vdd} 2.550n 0 17.000n 0 17.050n {vdd} 21.300n {vdd}
+ 21.350n 0 35.800n 0 35.850n {vdd} 40.100n {vdd} 40.150n 0 54.600n 0
+ 54.650n {vdd} 58.900n {vdd} 58.950n 0 73.400n 0 73.450n {vdd} 77.700n {vdd}
+ 77.750n 0 92.200n 0 92.250n {vdd} 96.500n {vdd} 96.550n 0 111.000n 0
+ 111.050n {vdd} 115.300n {vdd} 115.350n 0 129.800n 0 129.850n {vdd} )
rrst rsts rst {rout}
xdut hit clk rst inj fired edge vsw 0 former
* INJ load: one input of the ring's merge gate (NMOS 1u, PMOS 2u) and 2 fF of wire
xln mrg inj 0 0 sg13_lv_nmos w=1u l=0.13u
xlp mrg inj vld vld sg13_lv_pmos w=2u l=0.13u
vld vld 0 {vdd}
xcm mrg 0 cparasitic c=1f
xcw inj 0 cparasitic c=2f
* FIRED and EDGE: one logic input and 2 fF of wire each
xcf fired 0 cparasitic c=3f
xce edge 0 cparasitic c=3f
.options savecurrents=0
.save v(inj) v(hit) v(clk) v(rst) v(fired) v(edge) v(xdut.c2) i(vsup)
.tran 5p 131.6n
.meas tran w0 TRIG v(inj) VAL={vdd/2} TD=0.000n RISE=1 TARG v(inj) VAL={vdd/2} TD=0.000n FALL=1
.meas tran i0 TRIG v(hit) VAL={vdd/2} TD=11.800n RISE=1 TARG v(clk) VAL={vdd/2} TD=13.600n RISE=1
.meas tran d0 TRIG v(clk) VAL={vdd/2} TD=13.600n RISE=1 TARG v(edge) VAL={vdd/2} TD=0.000n RISE=1
.meas tran f0 TRIG v(hit) VAL={vdd/2} TD=11.800n RISE=1 TARG v(fired) VAL={vdd/2} TD=0.000n RISE=1
.meas tran g0 MAX v(xdut.c2) FROM=15.600n TO=16.900n
.meas tran q0 INTEG i(vsup) FROM=0.000n TO=18.800n
.meas tran t0 param='w0-i0'
.meas tran w1 TRIG v(inj) VAL={vdd/2} TD=18.800n RISE=1 TARG v(inj) VAL={vdd/2} TD=18.800n FALL=1
.meas tran i1 TRIG v(hit) VAL={vdd/2} TD=32.300n RISE=1 TARG v(clk) VAL={vdd/2} TD=32.400n RISE=1
.meas tran d1 TRIG v(clk) VAL={vdd/2} TD=32.400n RISE=1 TARG v(edge) VAL={vdd/2} TD=18.800n RISE=1
.meas tran f1 TRIG v(hit) VAL={vdd/2} TD=32.300n RISE=1 TARG v(fired) VAL={vdd/2} TD=18.800n RISE=1
.meas tran g1 MAX v(xdut.c2) FROM=34.400n TO=35.700n
.meas tran q1 INTEG i(vsup) FROM=18.800n TO=37.600n
.meas tran t1 param='w1-i1'
.meas tran w2 TRIG v(inj) VAL={vdd/2} TD=37.600n RISE=1 TARG v(inj) VAL={vdd/2} TD=37.600n FALL=1
.meas tran i2 TRIG v(hit) VAL={vdd/2} TD=50.400n RISE=1 TARG v(clk) VAL={vdd/2} TD=51.200n RISE=1
.meas tran d2 TRIG v(clk) VAL={vdd/2} TD=51.200n RISE=1 TARG v(edge) VAL={vdd/2} TD=37.600n RISE=1
.meas tran f2 TRIG v(hit) VAL={vdd/2} TD=50.400n RISE=1 TARG v(fired) VAL={vdd/2} TD=37.600n RISE=1
.meas tran g2 MAX v(xdut.c2) FROM=53.200n TO=54.500n
.meas tran q2 INTEG i(vsup) FROM=37.600n TO=56.400n
.meas tran t2 param='w2-i2'
.meas tran w3 TRIG v(inj) VAL={vdd/2} TD=56.400n RISE=1 TARG v(inj) VAL={vdd/2} TD=56.400n FALL=1
.meas tran i3 TRIG v(hit) VAL={vdd/2} TD=68.200n RISE=1 TARG v(clk) VAL={vdd/2} TD=70.000n RISE=1
.meas tran d3 TRIG v(clk) VAL={vdd/2} TD=70.000n RISE=1 TARG v(edge) VAL={vdd/2} TD=56.400n RISE=1
.meas tran f3 TRIG v(hit) VAL={vdd/2} TD=68.200n RISE=1 TARG v(fired) VAL={vdd/2} TD=56.400n RISE=1
.meas tran g3 MAX v(xdut.c2) FROM=72.000n TO=73.300n
.meas tran q3 INTEG i(vsup) FROM=56.400n TO=75.200n
.meas tran t3 param='w3-i3'
.meas tran w4 TRIG v(inj) VAL={vdd/2} TD=75.200n RISE=1 TARG v(inj) VAL={vdd/2} TD=75.200n FALL=1
.meas tran i4 TRIG v(hit) VAL={vdd/2} TD=86.000n RISE=1 TARG v(clk) VAL={vdd/2} TD=88.800n RISE=1
.meas tran d4 TRIG v(clk) VAL={vdd/2} TD=88.800n RISE=1 TARG v(edge) VAL={vdd/2} TD=75.200n RISE=1
.meas tran f4 TRIG v(hit) VAL={vdd/2} TD=86.000n RISE=1 TARG v(fired) VAL={vdd/2} TD=75.200n RISE=1
.meas tran g4 MAX v(xdut.c2) FROM=90.800n TO=92.100n
.meas tran q4 INTEG i(vsup) FROM=75.200n TO=94.000n
.meas tran t4 param='w4-i4'
.meas tran w5 TRIG v(inj) VAL={vdd/2} TD=94.000n RISE=1 TARG v(inj) VAL={vdd/2} TD=94.000n FALL=1
.meas tran i5 TRIG v(hit) VAL={vdd/2} TD=103.800n RISE=1 TARG v(clk) VAL={vdd/2} TD=107.600n RISE=1
.meas tran d5 TRIG v(clk) VAL={vdd/2} TD=107.600n RISE=1 TARG v(edge) VAL={vdd/2} TD=94.000n RISE=1
.meas tran f5 TRIG v(hit) VAL={vdd/2} TD=103.800n RISE=1 TARG v(fired) VAL={vdd/2} TD=94.000n RISE=1
.meas tran g5 MAX v(xdut.c2) FROM=109.600n TO=110.900n
.meas tran q5 INTEG i(vsup) FROM=94.000n TO=112.800n
.meas tran t5 param='w5-i5'
.meas tran w6 TRIG v(inj) VAL={vdd/2} TD=112.800n RISE=1 TARG v(inj) VAL={vdd/2} TD=112.800n FALL=1
.meas tran i6 TRIG v(hit) VAL={vdd/2} TD=121.850n RISE=1 TARG v(clk) VAL={vdd/2} TD=126.400n RISE=1
.meas tran d6 TRIG v(clk) VAL={vdd/2} TD=126.400n RISE=1 TARG v(edge) VAL={vdd/2} TD=112.800n RISE=1
.meas tran f6 TRIG v(hit) VAL={vdd/2} TD=121.850n RISE=1 TARG v(fired) VAL={vdd/2} TD=112.800n RISE=1
.meas tran g6 MAX v(xdut.c2) FROM=128.400n TO=129.700n
.meas tran q6 INTEG i(vsup) FROM=112.800n TO=131.400n
.meas tran t6 param='w6-i6'
.meas tran ah_inj_v MAX v(inj) FROM=1n TO=12n
.meas tran ah_fired_v MAX v(fired) FROM=1n TO=12n
.meas tran t0_min_ns param='min(min(min(min(min(min(t0,t1),t2),t3),t4),t5),t6)*1e9'
.meas tran t0_max_ns param='max(max(max(max(max(max(t0,t1),t2),t3),t4),t5),t6)*1e9'
.meas tran t0_spread_ps param='(t0_max_ns-t0_min_ns)*1e3'
.meas tran t0_interval_spread_ps param='(max(max(max(max(max(t1,t2),t3),t4),t5),t6)-min(min(min(min(min(t1,t2),t3),t4),t5),t6))*1e12'
.meas tran edge_delay_min_ns param='min(min(min(min(min(min(d0,d1),d2),d3),d4),d5),d6)*1e9'
.meas tran edge_delay_max_ns param='max(max(max(max(max(max(d0,d1),d2),d3),d4),d5),d6)*1e9'
.meas tran fired_delay_max_ns param='max(max(max(max(max(max(f0,f1),f2),f3),f4),f5),f6)*1e9'
.meas tran clk_after_stop param='max(max(max(max(max(max(g0,g1),g2),g3),g4),g5),g6) > vdd/2 ? 1 : 0'
.meas tran armed_high_inj param='ah_inj_v > vdd/2 ? 1 : 0'
.meas tran armed_high_fired param='ah_fired_v > vdd/2 ? 1 : 0'
.meas tran e_conv_pj param='-q6*vdd*1e12'
.meas tran e_conv_max_pj param='-min(min(min(min(min(min(q0,q1),q2),q3),q4),q5),q6)*vdd*1e12'
.end
