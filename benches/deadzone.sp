* deadzone: the former's edge choice around the dead-zone edge
* 21 formers side by side, each with its own HIT, CLK and RST sources (50 ohm, 50 ps edges,
* CLK period 4.7 ns). RST falls at 2.5 ns; HIT k rises 'interval k' before the CLK edge at 9.4 ns,
* interval k = 0.4 ns - k * 25 ps (0.4 down to -0.1 ns). A reference former at 1.0 ns gives T0.
* A width is valid when within 50 ps of interval+T0 (own edge) or interval+4.7 ns+T0 (next edge);
* runt_count counts the widths that are neither. EDGE must agree with the edge that ended INJ.
* Intervals and widths are measured at the pins. Every .meas feeds a printed parameter, so a
* failed one voids the run.
vsup vsw 0 {vdd}

* former 0: interval 0.4 ns
vc0 cs0 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc0 cs0 clk0 50
vh0 hs0 0 pwl(0 0 9.0000n 0 9.0500n {vdd} 10.5000n {vdd} 10.5500n 0)
rh0 hs0 hit0 50
vr0 rs0 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr0 rs0 rst0 50
x0 hit0 clk0 rst0 inj0 fired0 edge0 vsw 0 former
xln0 mrg0 inj0 0 0 sg13_lv_nmos w=1u l=0.13u
xlp0 mrg0 inj0 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw0 inj0 0 cparasitic c=2f
xce0 edge0 0 cparasitic c=3f
xcf0 fired0 0 cparasitic c=3f
* former 1: interval 0.375 ns
vc1 cs1 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc1 cs1 clk1 50
vh1 hs1 0 pwl(0 0 9.0250n 0 9.0750n {vdd} 10.5250n {vdd} 10.5750n 0)
rh1 hs1 hit1 50
vr1 rs1 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr1 rs1 rst1 50
x1 hit1 clk1 rst1 inj1 fired1 edge1 vsw 0 former
xln1 mrg1 inj1 0 0 sg13_lv_nmos w=1u l=0.13u
xlp1 mrg1 inj1 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw1 inj1 0 cparasitic c=2f
xce1 edge1 0 cparasitic c=3f
xcf1 fired1 0 cparasitic c=3f
* former 2: interval 0.35 ns
vc2 cs2 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc2 cs2 clk2 50
vh2 hs2 0 pwl(0 0 9.0500n 0 9.1000n {vdd} 10.5500n {vdd} 10.6000n 0)
rh2 hs2 hit2 50
vr2 rs2 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr2 rs2 rst2 50
x2 hit2 clk2 rst2 inj2 fired2 edge2 vsw 0 former
xln2 mrg2 inj2 0 0 sg13_lv_nmos w=1u l=0.13u
xlp2 mrg2 inj2 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw2 inj2 0 cparasitic c=2f
xce2 edge2 0 cparasitic c=3f
xcf2 fired2 0 cparasitic c=3f
* former 3: interval 0.325 ns
vc3 cs3 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc3 cs3 clk3 50
vh3 hs3 0 pwl(0 0 9.0750n 0 9.1250n {vdd} 10.5750n {vdd} 10.6250n 0)
rh3 hs3 hit3 50
vr3 rs3 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr3 rs3 rst3 50
x3 hit3 clk3 rst3 inj3 fired3 edge3 vsw 0 former
xln3 mrg3 inj3 0 0 sg13_lv_nmos w=1u l=0.13u
xlp3 mrg3 inj3 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw3 inj3 0 cparasitic c=2f
xce3 edge3 0 cparasitic c=3f
xcf3 fired3 0 cparasitic c=3f
* former 4: interval 0.3 ns
vc4 cs4 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc4 cs4 clk4 50
vh4 hs4 0 pwl(0 0 9.1000n 0 9.1500n {vdd} 10.6000n {vdd} 10.6500n 0)
rh4 hs4 hit4 50
vr4 rs4 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr4 rs4 rst4 50
x4 hit4 clk4 rst4 inj4 fired4 edge4 vsw 0 former
xln4 mrg4 inj4 0 0 sg13_lv_nmos w=1u l=0.13u
xlp4 mrg4 inj4 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw4 inj4 0 cparasitic c=2f
xce4 edge4 0 cparasitic c=3f
xcf4 fired4 0 cparasitic c=3f
* former 5: interval 0.275 ns
vc5 cs5 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc5 cs5 clk5 50
vh5 hs5 0 pwl(0 0 9.1250n 0 9.1750n {vdd} 10.6250n {vdd} 10.6750n 0)
rh5 hs5 hit5 50
vr5 rs5 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr5 rs5 rst5 50
x5 hit5 clk5 rst5 inj5 fired5 edge5 vsw 0 former
xln5 mrg5 inj5 0 0 sg13_lv_nmos w=1u l=0.13u
xlp5 mrg5 inj5 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw5 inj5 0 cparasitic c=2f
xce5 edge5 0 cparasitic c=3f
xcf5 fired5 0 cparasitic c=3f
* former 6: interval 0.25 ns
vc6 cs6 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc6 cs6 clk6 50
vh6 hs6 0 pwl(0 0 9.1500n 0 9.2000n {vdd} 10.6500n {vdd} 10.7000n 0)
rh6 hs6 hit6 50
vr6 rs6 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr6 rs6 rst6 50
x6 hit6 clk6 rst6 inj6 fired6 edge6 vsw 0 former
xln6 mrg6 inj6 0 0 sg13_lv_nmos w=1u l=0.13u
xlp6 mrg6 inj6 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw6 inj6 0 cparasitic c=2f
xce6 edge6 0 cparasitic c=3f
xcf6 fired6 0 cparasitic c=3f
* former 7: interval 0.225 ns
vc7 cs7 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc7 cs7 clk7 50
vh7 hs7 0 pwl(0 0 9.1750n 0 9.2250n {vdd} 10.6750n {vdd} 10.7250n 0)
rh7 hs7 hit7 50
vr7 rs7 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr7 rs7 rst7 50
x7 hit7 clk7 rst7 inj7 fired7 edge7 vsw 0 former
xln7 mrg7 inj7 0 0 sg13_lv_nmos w=1u l=0.13u
xlp7 mrg7 inj7 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw7 inj7 0 cparasitic c=2f
xce7 edge7 0 cparasitic c=3f
xcf7 fired7 0 cparasitic c=3f
* former 8: interval 0.2 ns
vc8 cs8 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc8 cs8 clk8 50
vh8 hs8 0 pwl(0 0 9.2000n 0 9.2500n {vdd} 10.7000n {vdd} 10.7500n 0)
rh8 hs8 hit8 50
vr8 rs8 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr8 rs8 rst8 50
x8 hit8 clk8 rst8 inj8 fired8 edge8 vsw 0 former
xln8 mrg8 inj8 0 0 sg13_lv_nmos w=1u l=0.13u
xlp8 mrg8 inj8 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw8 inj8 0 cparasitic c=2f
xce8 edge8 0 cparasitic c=3f
xcf8 fired8 0 cparasitic c=3f
* former 9: interval 0.175 ns
vc9 cs9 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc9 cs9 clk9 50
vh9 hs9 0 pwl(0 0 9.2250n 0 9.2750n {vdd} 10.7250n {vdd} 10.7750n 0)
rh9 hs9 hit9 50
vr9 rs9 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr9 rs9 rst9 50
x9 hit9 clk9 rst9 inj9 fired9 edge9 vsw 0 former
xln9 mrg9 inj9 0 0 sg13_lv_nmos w=1u l=0.13u
xlp9 mrg9 inj9 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw9 inj9 0 cparasitic c=2f
xce9 edge9 0 cparasitic c=3f
xcf9 fired9 0 cparasitic c=3f
* former 10: interval 0.15 ns
vc10 cs10 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc10 cs10 clk10 50
vh10 hs10 0 pwl(0 0 9.2500n 0 9.3000n {vdd} 10.7500n {vdd} 10.8000n 0)
rh10 hs10 hit10 50
vr10 rs10 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr10 rs10 rst10 50
x10 hit10 clk10 rst10 inj10 fired10 edge10 vsw 0 former
xln10 mrg10 inj10 0 0 sg13_lv_nmos w=1u l=0.13u
xlp10 mrg10 inj10 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw10 inj10 0 cparasitic c=2f
xce10 edge10 0 cparasitic c=3f
xcf10 fired10 0 cparasitic c=3f
* former 11: interval 0.125 ns
vc11 cs11 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc11 cs11 clk11 50
vh11 hs11 0 pwl(0 0 9.2750n 0 9.3250n {vdd} 10.7750n {vdd} 10.8250n 0)
rh11 hs11 hit11 50
vr11 rs11 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr11 rs11 rst11 50
x11 hit11 clk11 rst11 inj11 fired11 edge11 vsw 0 former
xln11 mrg11 inj11 0 0 sg13_lv_nmos w=1u l=0.13u
xlp11 mrg11 inj11 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw11 inj11 0 cparasitic c=2f
xce11 edge11 0 cparasitic c=3f
xcf11 fired11 0 cparasitic c=3f
* former 12: interval 0.1 ns
vc12 cs12 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc12 cs12 clk12 50
vh12 hs12 0 pwl(0 0 9.3000n 0 9.3500n {vdd} 10.8000n {vdd} 10.8500n 0)
rh12 hs12 hit12 50
vr12 rs12 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr12 rs12 rst12 50
x12 hit12 clk12 rst12 inj12 fired12 edge12 vsw 0 former
xln12 mrg12 inj12 0 0 sg13_lv_nmos w=1u l=0.13u
xlp12 mrg12 inj12 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw12 inj12 0 cparasitic c=2f
xce12 edge12 0 cparasitic c=3f
xcf12 fired12 0 cparasitic c=3f
* former 13: interval 0.075 ns
vc13 cs13 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc13 cs13 clk13 50
vh13 hs13 0 pwl(0 0 9.3250n 0 9.3750n {vdd} 10.8250n {vdd} 10.8750n 0)
rh13 hs13 hit13 50
vr13 rs13 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr13 rs13 rst13 50
x13 hit13 clk13 rst13 inj13 fired13 edge13 vsw 0 former
xln13 mrg13 inj13 0 0 sg13_lv_nmos w=1u l=0.13u
xlp13 mrg13 inj13 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw13 inj13 0 cparasitic c=2f
xce13 edge13 0 cparasitic c=3f
xcf13 fired13 0 cparasitic c=3f
* former 14: interval 0.05 ns
vc14 cs14 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc14 cs14 clk14 50
vh14 hs14 0 pwl(0 0 9.3500n 0 9.4000n {vdd} 10.8500n {vdd} 10.9000n 0)
rh14 hs14 hit14 50
vr14 rs14 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr14 rs14 rst14 50
x14 hit14 clk14 rst14 inj14 fired14 edge14 vsw 0 former
xln14 mrg14 inj14 0 0 sg13_lv_nmos w=1u l=0.13u
xlp14 mrg14 inj14 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw14 inj14 0 cparasitic c=2f
xce14 edge14 0 cparasitic c=3f
xcf14 fired14 0 cparasitic c=3f
* former 15: interval 0.025 ns
vc15 cs15 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc15 cs15 clk15 50
vh15 hs15 0 pwl(0 0 9.3750n 0 9.4250n {vdd} 10.8750n {vdd} 10.9250n 0)
rh15 hs15 hit15 50
vr15 rs15 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr15 rs15 rst15 50
x15 hit15 clk15 rst15 inj15 fired15 edge15 vsw 0 former
xln15 mrg15 inj15 0 0 sg13_lv_nmos w=1u l=0.13u
xlp15 mrg15 inj15 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw15 inj15 0 cparasitic c=2f
xce15 edge15 0 cparasitic c=3f
xcf15 fired15 0 cparasitic c=3f
* former 16: interval 0.0 ns
vc16 cs16 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc16 cs16 clk16 50
vh16 hs16 0 pwl(0 0 9.4000n 0 9.4500n {vdd} 10.9000n {vdd} 10.9500n 0)
rh16 hs16 hit16 50
vr16 rs16 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr16 rs16 rst16 50
x16 hit16 clk16 rst16 inj16 fired16 edge16 vsw 0 former
xln16 mrg16 inj16 0 0 sg13_lv_nmos w=1u l=0.13u
xlp16 mrg16 inj16 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw16 inj16 0 cparasitic c=2f
xce16 edge16 0 cparasitic c=3f
xcf16 fired16 0 cparasitic c=3f
* former 17: interval -0.025 ns
vc17 cs17 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc17 cs17 clk17 50
vh17 hs17 0 pwl(0 0 9.4250n 0 9.4750n {vdd} 10.9250n {vdd} 10.9750n 0)
rh17 hs17 hit17 50
vr17 rs17 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr17 rs17 rst17 50
x17 hit17 clk17 rst17 inj17 fired17 edge17 vsw 0 former
xln17 mrg17 inj17 0 0 sg13_lv_nmos w=1u l=0.13u
xlp17 mrg17 inj17 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw17 inj17 0 cparasitic c=2f
xce17 edge17 0 cparasitic c=3f
xcf17 fired17 0 cparasitic c=3f
* former 18: interval -0.05 ns
vc18 cs18 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc18 cs18 clk18 50
vh18 hs18 0 pwl(0 0 9.4500n 0 9.5000n {vdd} 10.9500n {vdd} 11.0000n 0)
rh18 hs18 hit18 50
vr18 rs18 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr18 rs18 rst18 50
x18 hit18 clk18 rst18 inj18 fired18 edge18 vsw 0 former
xln18 mrg18 inj18 0 0 sg13_lv_nmos w=1u l=0.13u
xlp18 mrg18 inj18 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw18 inj18 0 cparasitic c=2f
xce18 edge18 0 cparasitic c=3f
xcf18 fired18 0 cparasitic c=3f
* former 19: interval -0.075 ns
vc19 cs19 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc19 cs19 clk19 50
vh19 hs19 0 pwl(0 0 9.4750n 0 9.5250n {vdd} 10.9750n {vdd} 11.0250n 0)
rh19 hs19 hit19 50
vr19 rs19 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr19 rs19 rst19 50
x19 hit19 clk19 rst19 inj19 fired19 edge19 vsw 0 former
xln19 mrg19 inj19 0 0 sg13_lv_nmos w=1u l=0.13u
xlp19 mrg19 inj19 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw19 inj19 0 cparasitic c=2f
xce19 edge19 0 cparasitic c=3f
xcf19 fired19 0 cparasitic c=3f
* former 20: interval -0.1 ns
vc20 cs20 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rc20 cs20 clk20 50
vh20 hs20 0 pwl(0 0 9.5000n 0 9.5500n {vdd} 11.0000n {vdd} 11.0500n 0)
rh20 hs20 hit20 50
vr20 rs20 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rr20 rs20 rst20 50
x20 hit20 clk20 rst20 inj20 fired20 edge20 vsw 0 former
xln20 mrg20 inj20 0 0 sg13_lv_nmos w=1u l=0.13u
xlp20 mrg20 inj20 vsw vsw sg13_lv_pmos w=2u l=0.13u
xcw20 inj20 0 cparasitic c=2f
xce20 edge20 0 cparasitic c=3f
xcf20 fired20 0 cparasitic c=3f
* former r: interval 1.0 ns
vcr csr 0 pulse(0 {vdd} 0 50p 50p 2.3n 4.7n)
rcr csr clkr 50
vhr hsr 0 pwl(0 0 8.4000n 0 8.4500n {vdd} 9.9000n {vdd} 9.9500n 0)
rhr hsr hitr 50
vrr rsr 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
rrr rsr rstr 50
xr hitr clkr rstr injr firedr edger vsw 0 former
xlnr mrgr injr 0 0 sg13_lv_nmos w=1u l=0.13u
xlpr mrgr injr vsw vsw sg13_lv_pmos w=2u l=0.13u
xcwr injr 0 cparasitic c=2f
xcer edger 0 cparasitic c=3f
xcfr firedr 0 cparasitic c=3f
.save v(inj0) v(edge0) v(hit0) v(clk0) v(inj1) v(edge1) v(hit1) v(clk1) v(inj2) v(edge2) v(hit2) v(clk2) v(inj3) v(edge3) v(hit3) v(clk3) v(inj4) v(edge4) v(hit4) v(clk4) v(inj5) v(edge5) v(hit5) v(clk5) v(inj6) v(edge6) v(hit6) v(clk6) v(inj7) v(edge7) v(hit7) v(clk7) v(inj8) v(edge8) v(hit8) v(clk8) v(inj9) v(edge9) v(hit9) v(clk9) v(inj10) v(edge10) v(hit10) v(clk10) v(inj11) v(edge11) v(hit11) v(clk11) v(inj12) v(edge12) v(hit12) v(clk12) v(inj13) v(edge13) v(hit13) v(clk13) v(inj14) v(edge14) v(hit14) v(clk14) v(inj15) v(edge15) v(hit15) v(clk15) v(inj16) v(edge16) v(hit16) v(clk16) v(inj17) v(edge17) v(hit17) v(clk17) v(inj18) v(edge18) v(hit18) v(clk18) v(inj19) v(edge19) v(hit19) v(clk19) v(inj20) v(edge20) v(hit20) v(clk20) v(injr) v(edger) v(hitr) v(clkr)
.tran 5p 17n
.meas tran w0 TRIG v(inj0) VAL={vdd/2} RISE=1 TARG v(inj0) VAL={vdd/2} FALL=1
.meas tran th0 WHEN v(hit0)={vdd/2} RISE=1
.meas tran tc0 WHEN v(clk0)={vdd/2} TD=9.2n RISE=1
.meas tran te0 WHEN v(edge0)={vdd/2} RISE=1
.meas tran i0 param='tc0-th0'
.meas tran w1 TRIG v(inj1) VAL={vdd/2} RISE=1 TARG v(inj1) VAL={vdd/2} FALL=1
.meas tran th1 WHEN v(hit1)={vdd/2} RISE=1
.meas tran tc1 WHEN v(clk1)={vdd/2} TD=9.2n RISE=1
.meas tran te1 WHEN v(edge1)={vdd/2} RISE=1
.meas tran i1 param='tc1-th1'
.meas tran w2 TRIG v(inj2) VAL={vdd/2} RISE=1 TARG v(inj2) VAL={vdd/2} FALL=1
.meas tran th2 WHEN v(hit2)={vdd/2} RISE=1
.meas tran tc2 WHEN v(clk2)={vdd/2} TD=9.2n RISE=1
.meas tran te2 WHEN v(edge2)={vdd/2} RISE=1
.meas tran i2 param='tc2-th2'
.meas tran w3 TRIG v(inj3) VAL={vdd/2} RISE=1 TARG v(inj3) VAL={vdd/2} FALL=1
.meas tran th3 WHEN v(hit3)={vdd/2} RISE=1
.meas tran tc3 WHEN v(clk3)={vdd/2} TD=9.2n RISE=1
.meas tran te3 WHEN v(edge3)={vdd/2} RISE=1
.meas tran i3 param='tc3-th3'
.meas tran w4 TRIG v(inj4) VAL={vdd/2} RISE=1 TARG v(inj4) VAL={vdd/2} FALL=1
.meas tran th4 WHEN v(hit4)={vdd/2} RISE=1
.meas tran tc4 WHEN v(clk4)={vdd/2} TD=9.2n RISE=1
.meas tran te4 WHEN v(edge4)={vdd/2} RISE=1
.meas tran i4 param='tc4-th4'
.meas tran w5 TRIG v(inj5) VAL={vdd/2} RISE=1 TARG v(inj5) VAL={vdd/2} FALL=1
.meas tran th5 WHEN v(hit5)={vdd/2} RISE=1
.meas tran tc5 WHEN v(clk5)={vdd/2} TD=9.2n RISE=1
.meas tran te5 WHEN v(edge5)={vdd/2} RISE=1
.meas tran i5 param='tc5-th5'
.meas tran w6 TRIG v(inj6) VAL={vdd/2} RISE=1 TARG v(inj6) VAL={vdd/2} FALL=1
.meas tran th6 WHEN v(hit6)={vdd/2} RISE=1
.meas tran tc6 WHEN v(clk6)={vdd/2} TD=9.2n RISE=1
.meas tran te6 WHEN v(edge6)={vdd/2} RISE=1
.meas tran i6 param='tc6-th6'
.meas tran w7 TRIG v(inj7) VAL={vdd/2} RISE=1 TARG v(inj7) VAL={vdd/2} FALL=1
.meas tran th7 WHEN v(hit7)={vdd/2} RISE=1
.meas tran tc7 WHEN v(clk7)={vdd/2} TD=9.2n RISE=1
.meas tran te7 WHEN v(edge7)={vdd/2} RISE=1
.meas tran i7 param='tc7-th7'
.meas tran w8 TRIG v(inj8) VAL={vdd/2} RISE=1 TARG v(inj8) VAL={vdd/2} FALL=1
.meas tran th8 WHEN v(hit8)={vdd/2} RISE=1
.meas tran tc8 WHEN v(clk8)={vdd/2} TD=9.2n RISE=1
.meas tran te8 WHEN v(edge8)={vdd/2} RISE=1
.meas tran i8 param='tc8-th8'
.meas tran w9 TRIG v(inj9) VAL={vdd/2} RISE=1 TARG v(inj9) VAL={vdd/2} FALL=1
.meas tran th9 WHEN v(hit9)={vdd/2} RISE=1
.meas tran tc9 WHEN v(clk9)={vdd/2} TD=9.2n RISE=1
.meas tran te9 WHEN v(edge9)={vdd/2} RISE=1
.meas tran i9 param='tc9-th9'
.meas tran w10 TRIG v(inj10) VAL={vdd/2} RISE=1 TARG v(inj10) VAL={vdd/2} FALL=1
.meas tran th10 WHEN v(hit10)={vdd/2} RISE=1
.meas tran tc10 WHEN v(clk10)={vdd/2} TD=9.2n RISE=1
.meas tran te10 WHEN v(edge10)={vdd/2} RISE=1
.meas tran i10 param='tc10-th10'
.meas tran w11 TRIG v(inj11) VAL={vdd/2} RISE=1 TARG v(inj11) VAL={vdd/2} FALL=1
.meas tran th11 WHEN v(hit11)={vdd/2} RISE=1
.meas tran tc11 WHEN v(clk11)={vdd/2} TD=9.2n RISE=1
.meas tran te11 WHEN v(edge11)={vdd/2} RISE=1
.meas tran i11 param='tc11-th11'
.meas tran w12 TRIG v(inj12) VAL={vdd/2} RISE=1 TARG v(inj12) VAL={vdd/2} FALL=1
.meas tran th12 WHEN v(hit12)={vdd/2} RISE=1
.meas tran tc12 WHEN v(clk12)={vdd/2} TD=9.2n RISE=1
.meas tran te12 WHEN v(edge12)={vdd/2} RISE=1
.meas tran i12 param='tc12-th12'
.meas tran w13 TRIG v(inj13) VAL={vdd/2} RISE=1 TARG v(inj13) VAL={vdd/2} FALL=1
.meas tran th13 WHEN v(hit13)={vdd/2} RISE=1
.meas tran tc13 WHEN v(clk13)={vdd/2} TD=9.2n RISE=1
.meas tran te13 WHEN v(edge13)={vdd/2} RISE=1
.meas tran i13 param='tc13-th13'
.meas tran w14 TRIG v(inj14) VAL={vdd/2} RISE=1 TARG v(inj14) VAL={vdd/2} FALL=1
.meas tran th14 WHEN v(hit14)={vdd/2} RISE=1
.meas tran tc14 WHEN v(clk14)={vdd/2} TD=9.2n RISE=1
.meas tran te14 WHEN v(edge14)={vdd/2} RISE=1
.meas tran i14 param='tc14-th14'
.meas tran w15 TRIG v(inj15) VAL={vdd/2} RISE=1 TARG v(inj15) VAL={vdd/2} FALL=1
.meas tran th15 WHEN v(hit15)={vdd/2} RISE=1
.meas tran tc15 WHEN v(clk15)={vdd/2} TD=9.2n RISE=1
.meas tran te15 WHEN v(edge15)={vdd/2} RISE=1
.meas tran i15 param='tc15-th15'
.meas tran w16 TRIG v(inj16) VAL={vdd/2} RISE=1 TARG v(inj16) VAL={vdd/2} FALL=1
.meas tran th16 WHEN v(hit16)={vdd/2} RISE=1
.meas tran tc16 WHEN v(clk16)={vdd/2} TD=9.2n RISE=1
.meas tran te16 WHEN v(edge16)={vdd/2} RISE=1
.meas tran i16 param='tc16-th16'
.meas tran w17 TRIG v(inj17) VAL={vdd/2} RISE=1 TARG v(inj17) VAL={vdd/2} FALL=1
.meas tran th17 WHEN v(hit17)={vdd/2} RISE=1
.meas tran tc17 WHEN v(clk17)={vdd/2} TD=9.2n RISE=1
.meas tran te17 WHEN v(edge17)={vdd/2} RISE=1
.meas tran i17 param='tc17-th17'
.meas tran w18 TRIG v(inj18) VAL={vdd/2} RISE=1 TARG v(inj18) VAL={vdd/2} FALL=1
.meas tran th18 WHEN v(hit18)={vdd/2} RISE=1
.meas tran tc18 WHEN v(clk18)={vdd/2} TD=9.2n RISE=1
.meas tran te18 WHEN v(edge18)={vdd/2} RISE=1
.meas tran i18 param='tc18-th18'
.meas tran w19 TRIG v(inj19) VAL={vdd/2} RISE=1 TARG v(inj19) VAL={vdd/2} FALL=1
.meas tran th19 WHEN v(hit19)={vdd/2} RISE=1
.meas tran tc19 WHEN v(clk19)={vdd/2} TD=9.2n RISE=1
.meas tran te19 WHEN v(edge19)={vdd/2} RISE=1
.meas tran i19 param='tc19-th19'
.meas tran w20 TRIG v(inj20) VAL={vdd/2} RISE=1 TARG v(inj20) VAL={vdd/2} FALL=1
.meas tran th20 WHEN v(hit20)={vdd/2} RISE=1
.meas tran tc20 WHEN v(clk20)={vdd/2} TD=9.2n RISE=1
.meas tran te20 WHEN v(edge20)={vdd/2} RISE=1
.meas tran i20 param='tc20-th20'
.meas tran wr TRIG v(injr) VAL={vdd/2} RISE=1 TARG v(injr) VAL={vdd/2} FALL=1
.meas tran thr WHEN v(hitr)={vdd/2} RISE=1
.meas tran tcr WHEN v(clkr)={vdd/2} TD=9.2n RISE=1
.meas tran ter WHEN v(edger)={vdd/2} RISE=1
.meas tran ir param='tcr-thr'
.meas tran t0ref param='wr-ir'
.meas tran o0 param='min(abs(w0-i0-t0ref),abs(w0-i0-4.7e-9-t0ref))'
.meas tran r0 param='o0 > 50e-12 ? 1 : 0'
.meas tran a0 param='w0-i0-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b0 param='te0-tc0 < 2.35e-9 ? 1 : 0'
.meas tran m0 param='(a0 != b0) ? 1 : 0'
.meas tran p0 param='a0 ? i0 : 1'
.meas tran n0 param='a0 ? -1 : i0'
.meas tran o1 param='min(abs(w1-i1-t0ref),abs(w1-i1-4.7e-9-t0ref))'
.meas tran r1 param='o1 > 50e-12 ? 1 : 0'
.meas tran a1 param='w1-i1-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b1 param='te1-tc1 < 2.35e-9 ? 1 : 0'
.meas tran m1 param='(a1 != b1) ? 1 : 0'
.meas tran p1 param='a1 ? i1 : 1'
.meas tran n1 param='a1 ? -1 : i1'
.meas tran o2 param='min(abs(w2-i2-t0ref),abs(w2-i2-4.7e-9-t0ref))'
.meas tran r2 param='o2 > 50e-12 ? 1 : 0'
.meas tran a2 param='w2-i2-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b2 param='te2-tc2 < 2.35e-9 ? 1 : 0'
.meas tran m2 param='(a2 != b2) ? 1 : 0'
.meas tran p2 param='a2 ? i2 : 1'
.meas tran n2 param='a2 ? -1 : i2'
.meas tran o3 param='min(abs(w3-i3-t0ref),abs(w3-i3-4.7e-9-t0ref))'
.meas tran r3 param='o3 > 50e-12 ? 1 : 0'
.meas tran a3 param='w3-i3-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b3 param='te3-tc3 < 2.35e-9 ? 1 : 0'
.meas tran m3 param='(a3 != b3) ? 1 : 0'
.meas tran p3 param='a3 ? i3 : 1'
.meas tran n3 param='a3 ? -1 : i3'
.meas tran o4 param='min(abs(w4-i4-t0ref),abs(w4-i4-4.7e-9-t0ref))'
.meas tran r4 param='o4 > 50e-12 ? 1 : 0'
.meas tran a4 param='w4-i4-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b4 param='te4-tc4 < 2.35e-9 ? 1 : 0'
.meas tran m4 param='(a4 != b4) ? 1 : 0'
.meas tran p4 param='a4 ? i4 : 1'
.meas tran n4 param='a4 ? -1 : i4'
.meas tran o5 param='min(abs(w5-i5-t0ref),abs(w5-i5-4.7e-9-t0ref))'
.meas tran r5 param='o5 > 50e-12 ? 1 : 0'
.meas tran a5 param='w5-i5-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b5 param='te5-tc5 < 2.35e-9 ? 1 : 0'
.meas tran m5 param='(a5 != b5) ? 1 : 0'
.meas tran p5 param='a5 ? i5 : 1'
.meas tran n5 param='a5 ? -1 : i5'
.meas tran o6 param='min(abs(w6-i6-t0ref),abs(w6-i6-4.7e-9-t0ref))'
.meas tran r6 param='o6 > 50e-12 ? 1 : 0'
.meas tran a6 param='w6-i6-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b6 param='te6-tc6 < 2.35e-9 ? 1 : 0'
.meas tran m6 param='(a6 != b6) ? 1 : 0'
.meas tran p6 param='a6 ? i6 : 1'
.meas tran n6 param='a6 ? -1 : i6'
.meas tran o7 param='min(abs(w7-i7-t0ref),abs(w7-i7-4.7e-9-t0ref))'
.meas tran r7 param='o7 > 50e-12 ? 1 : 0'
.meas tran a7 param='w7-i7-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b7 param='te7-tc7 < 2.35e-9 ? 1 : 0'
.meas tran m7 param='(a7 != b7) ? 1 : 0'
.meas tran p7 param='a7 ? i7 : 1'
.meas tran n7 param='a7 ? -1 : i7'
.meas tran o8 param='min(abs(w8-i8-t0ref),abs(w8-i8-4.7e-9-t0ref))'
.meas tran r8 param='o8 > 50e-12 ? 1 : 0'
.meas tran a8 param='w8-i8-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b8 param='te8-tc8 < 2.35e-9 ? 1 : 0'
.meas tran m8 param='(a8 != b8) ? 1 : 0'
.meas tran p8 param='a8 ? i8 : 1'
.meas tran n8 param='a8 ? -1 : i8'
.meas tran o9 param='min(abs(w9-i9-t0ref),abs(w9-i9-4.7e-9-t0ref))'
.meas tran r9 param='o9 > 50e-12 ? 1 : 0'
.meas tran a9 param='w9-i9-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b9 param='te9-tc9 < 2.35e-9 ? 1 : 0'
.meas tran m9 param='(a9 != b9) ? 1 : 0'
.meas tran p9 param='a9 ? i9 : 1'
.meas tran n9 param='a9 ? -1 : i9'
.meas tran o10 param='min(abs(w10-i10-t0ref),abs(w10-i10-4.7e-9-t0ref))'
.meas tran r10 param='o10 > 50e-12 ? 1 : 0'
.meas tran a10 param='w10-i10-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b10 param='te10-tc10 < 2.35e-9 ? 1 : 0'
.meas tran m10 param='(a10 != b10) ? 1 : 0'
.meas tran p10 param='a10 ? i10 : 1'
.meas tran n10 param='a10 ? -1 : i10'
.meas tran o11 param='min(abs(w11-i11-t0ref),abs(w11-i11-4.7e-9-t0ref))'
.meas tran r11 param='o11 > 50e-12 ? 1 : 0'
.meas tran a11 param='w11-i11-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b11 param='te11-tc11 < 2.35e-9 ? 1 : 0'
.meas tran m11 param='(a11 != b11) ? 1 : 0'
.meas tran p11 param='a11 ? i11 : 1'
.meas tran n11 param='a11 ? -1 : i11'
.meas tran o12 param='min(abs(w12-i12-t0ref),abs(w12-i12-4.7e-9-t0ref))'
.meas tran r12 param='o12 > 50e-12 ? 1 : 0'
.meas tran a12 param='w12-i12-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b12 param='te12-tc12 < 2.35e-9 ? 1 : 0'
.meas tran m12 param='(a12 != b12) ? 1 : 0'
.meas tran p12 param='a12 ? i12 : 1'
.meas tran n12 param='a12 ? -1 : i12'
.meas tran o13 param='min(abs(w13-i13-t0ref),abs(w13-i13-4.7e-9-t0ref))'
.meas tran r13 param='o13 > 50e-12 ? 1 : 0'
.meas tran a13 param='w13-i13-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b13 param='te13-tc13 < 2.35e-9 ? 1 : 0'
.meas tran m13 param='(a13 != b13) ? 1 : 0'
.meas tran p13 param='a13 ? i13 : 1'
.meas tran n13 param='a13 ? -1 : i13'
.meas tran o14 param='min(abs(w14-i14-t0ref),abs(w14-i14-4.7e-9-t0ref))'
.meas tran r14 param='o14 > 50e-12 ? 1 : 0'
.meas tran a14 param='w14-i14-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b14 param='te14-tc14 < 2.35e-9 ? 1 : 0'
.meas tran m14 param='(a14 != b14) ? 1 : 0'
.meas tran p14 param='a14 ? i14 : 1'
.meas tran n14 param='a14 ? -1 : i14'
.meas tran o15 param='min(abs(w15-i15-t0ref),abs(w15-i15-4.7e-9-t0ref))'
.meas tran r15 param='o15 > 50e-12 ? 1 : 0'
.meas tran a15 param='w15-i15-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b15 param='te15-tc15 < 2.35e-9 ? 1 : 0'
.meas tran m15 param='(a15 != b15) ? 1 : 0'
.meas tran p15 param='a15 ? i15 : 1'
.meas tran n15 param='a15 ? -1 : i15'
.meas tran o16 param='min(abs(w16-i16-t0ref),abs(w16-i16-4.7e-9-t0ref))'
.meas tran r16 param='o16 > 50e-12 ? 1 : 0'
.meas tran a16 param='w16-i16-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b16 param='te16-tc16 < 2.35e-9 ? 1 : 0'
.meas tran m16 param='(a16 != b16) ? 1 : 0'
.meas tran p16 param='a16 ? i16 : 1'
.meas tran n16 param='a16 ? -1 : i16'
.meas tran o17 param='min(abs(w17-i17-t0ref),abs(w17-i17-4.7e-9-t0ref))'
.meas tran r17 param='o17 > 50e-12 ? 1 : 0'
.meas tran a17 param='w17-i17-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b17 param='te17-tc17 < 2.35e-9 ? 1 : 0'
.meas tran m17 param='(a17 != b17) ? 1 : 0'
.meas tran p17 param='a17 ? i17 : 1'
.meas tran n17 param='a17 ? -1 : i17'
.meas tran o18 param='min(abs(w18-i18-t0ref),abs(w18-i18-4.7e-9-t0ref))'
.meas tran r18 param='o18 > 50e-12 ? 1 : 0'
.meas tran a18 param='w18-i18-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b18 param='te18-tc18 < 2.35e-9 ? 1 : 0'
.meas tran m18 param='(a18 != b18) ? 1 : 0'
.meas tran p18 param='a18 ? i18 : 1'
.meas tran n18 param='a18 ? -1 : i18'
.meas tran o19 param='min(abs(w19-i19-t0ref),abs(w19-i19-4.7e-9-t0ref))'
.meas tran r19 param='o19 > 50e-12 ? 1 : 0'
.meas tran a19 param='w19-i19-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b19 param='te19-tc19 < 2.35e-9 ? 1 : 0'
.meas tran m19 param='(a19 != b19) ? 1 : 0'
.meas tran p19 param='a19 ? i19 : 1'
.meas tran n19 param='a19 ? -1 : i19'
.meas tran o20 param='min(abs(w20-i20-t0ref),abs(w20-i20-4.7e-9-t0ref))'
.meas tran r20 param='o20 > 50e-12 ? 1 : 0'
.meas tran a20 param='w20-i20-t0ref < 2.35e-9 ? 1 : 0'
.meas tran b20 param='te20-tc20 < 2.35e-9 ? 1 : 0'
.meas tran m20 param='(a20 != b20) ? 1 : 0'
.meas tran p20 param='a20 ? i20 : 1'
.meas tran n20 param='a20 ? -1 : i20'
.meas tran runt_count param='r0+r1+r2+r3+r4+r5+r6+r7+r8+r9+r10+r11+r12+r13+r14+r15+r16+r17+r18+r19+r20'
.meas tran edge_mismatch param='m0+m1+m2+m3+m4+m5+m6+m7+m8+m9+m10+m11+m12+m13+m14+m15+m16+m17+m18+m19+m20'
.meas tran w_min_ns param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(w0,w1),w2),w3),w4),w5),w6),w7),w8),w9),w10),w11),w12),w13),w14),w15),w16),w17),w18),w19),w20)*1e9'
.meas tran w_max_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(w0,w1),w2),w3),w4),w5),w6),w7),w8),w9),w10),w11),w12),w13),w14),w15),w16),w17),w18),w19),w20)*1e9'
.meas tran off_max_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(o0,o1),o2),o3),o4),o5),o6),o7),o8),o9),o10),o11),o12),o13),o14),o15),o16),o17),o18),o19),o20)*1e12'
.meas tran t0_ref_ns param='t0ref*1e9'
.meas tran tdz_hi_ns param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(p0,p1),p2),p3),p4),p5),p6),p7),p8),p9),p10),p11),p12),p13),p14),p15),p16),p17),p18),p19),p20)*1e9'
.meas tran tdz_lo_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(n0,n1),n2),n3),n4),n5),n6),n7),n8),n9),n10),n11),n12),n13),n14),n15),n16),n17),n18),n19),n20)*1e9'
.meas tran tdz_ns param='(tdz_hi_ns+tdz_lo_ns)/2'
.meas tran tdz_monotonic param='tdz_hi_ns > tdz_lo_ns ? 1 : 0'
.end
