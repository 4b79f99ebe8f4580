* shrink_steps.sp: the trim element's width loss at codes 0 to 31
* ==================================================================================================

* ---- Supply --------------------------------------------------------------------------------------
VA    vdda_sw 0   {vdd}

* ---- Trim-leg currents ----------------------------------------------------------------------------
* Bench mirrors of the dac's nominal code currents (benches/dac_steps.sp, typical): the
* leading-edge diode takes in0 + code x un, the trailing-edge diode ip0 - code x up. Each diode is
* the dac's own device, fed from a bench source.
.param code=0 in0=2.985u un=64.8n ip0=3.582u up=62.5n
ILN   vdda_sw vbsn {in0 + code*un}
XDSN  vbsn  vbsn  0       0       sg13_lv_nmos w=0.4u l=1u
ILP   vbsp  0     {ip0 - code*up}
XDSP  vbsp  vbsp  vdda_sw vdda_sw sg13_lv_pmos w=0.8u l=1u

* ---- Pulses --------------------------------------------------------------------------------------
* Two 3 ns pulses through 50 ohm with 100 ps edges, as the ring's OUT gives them: the first after a
* long rest, the second 7 ns later (one loop). The loss is the input's width at the element's pin
* less the output's, at half the supply.
VINS  ins   0     pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0)
RIN   ins   in    50

* ---- Element and load ----------------------------------------------------------------------------
XDUT  in out vbsn vbsp vdda_sw 0 shrink
* the merge input it drives, the trim lines' wire from the dac
XLD   out   0     cparasitic c=5f
XWSN  vbsn  0     cparasitic c=3f
XWSP  vbsp  0     cparasitic c=3f

* ---- Analysis ------------------------------------------------------------------------------------
.control
set num_threads=1
save v(in) v(out)
let half = 0
* code 0
alterparam code=0
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a0 = "$&loss2"
set h0 = "$&loss1"
* code 1
alterparam code=1
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a1 = "$&loss2"
set h1 = "$&loss1"
* code 2
alterparam code=2
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a2 = "$&loss2"
set h2 = "$&loss1"
* code 3
alterparam code=3
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a3 = "$&loss2"
set h3 = "$&loss1"
* code 4
alterparam code=4
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a4 = "$&loss2"
set h4 = "$&loss1"
* code 5
alterparam code=5
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a5 = "$&loss2"
set h5 = "$&loss1"
* code 6
alterparam code=6
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a6 = "$&loss2"
set h6 = "$&loss1"
* code 7
alterparam code=7
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a7 = "$&loss2"
set h7 = "$&loss1"
* code 8
alterparam code=8
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a8 = "$&loss2"
set h8 = "$&loss1"
* code 9
alterparam code=9
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a9 = "$&loss2"
set h9 = "$&loss1"
* code 10
alterparam code=10
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a10 = "$&loss2"
set h10 = "$&loss1"
* code 11
alterparam code=11
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a11 = "$&loss2"
set h11 = "$&loss1"
* code 12
alterparam code=12
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a12 = "$&loss2"
set h12 = "$&loss1"
* code 13
alterparam code=13
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a13 = "$&loss2"
set h13 = "$&loss1"
* code 14
alterparam code=14
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a14 = "$&loss2"
set h14 = "$&loss1"
* code 15
alterparam code=15
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a15 = "$&loss2"
set h15 = "$&loss1"
* code 16
alterparam code=16
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a16 = "$&loss2"
set h16 = "$&loss1"
* code 17
alterparam code=17
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a17 = "$&loss2"
set h17 = "$&loss1"
* code 18
alterparam code=18
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a18 = "$&loss2"
set h18 = "$&loss1"
* code 19
alterparam code=19
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a19 = "$&loss2"
set h19 = "$&loss1"
* code 20
alterparam code=20
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a20 = "$&loss2"
set h20 = "$&loss1"
* code 21
alterparam code=21
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a21 = "$&loss2"
set h21 = "$&loss1"
* code 22
alterparam code=22
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a22 = "$&loss2"
set h22 = "$&loss1"
* code 23
alterparam code=23
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a23 = "$&loss2"
set h23 = "$&loss1"
* code 24
alterparam code=24
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a24 = "$&loss2"
set h24 = "$&loss1"
* code 25
alterparam code=25
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a25 = "$&loss2"
set h25 = "$&loss1"
* code 26
alterparam code=26
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a26 = "$&loss2"
set h26 = "$&loss1"
* code 27
alterparam code=27
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a27 = "$&loss2"
set h27 = "$&loss1"
* code 28
alterparam code=28
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a28 = "$&loss2"
set h28 = "$&loss1"
* code 29
alterparam code=29
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a29 = "$&loss2"
set h29 = "$&loss1"
* code 30
alterparam code=30
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a30 = "$&loss2"
set h30 = "$&loss1"
* code 31
alterparam code=31
reset
tran 5p 12n
meas tran vtop max v(in)
let half = vtop/2
meas tran wi1 trig v(in) val=half rise=1 targ v(in) val=half fall=1
meas tran wo1 trig v(out) val=half rise=1 targ v(out) val=half fall=1
meas tran wi2 trig v(in) val=half rise=2 targ v(in) val=half fall=2
meas tran wo2 trig v(out) val=half rise=2 targ v(out) val=half fall=2
let loss1 = 1e12*(wi1-wo1)
let loss2 = 1e12*(wi2-wo2)
set a31 = "$&loss2"
set h31 = "$&loss1"
* ---- figures ----
let a = vector(32)
let h = vector(32)
let a[0] = $a0
let h[0] = $h0
let a[1] = $a1
let h[1] = $h1
let a[2] = $a2
let h[2] = $h2
let a[3] = $a3
let h[3] = $h3
let a[4] = $a4
let h[4] = $h4
let a[5] = $a5
let h[5] = $h5
let a[6] = $a6
let h[6] = $h6
let a[7] = $a7
let h[7] = $h7
let a[8] = $a8
let h[8] = $h8
let a[9] = $a9
let h[9] = $h9
let a[10] = $a10
let h[10] = $h10
let a[11] = $a11
let h[11] = $h11
let a[12] = $a12
let h[12] = $h12
let a[13] = $a13
let h[13] = $h13
let a[14] = $a14
let h[14] = $h14
let a[15] = $a15
let h[15] = $h15
let a[16] = $a16
let h[16] = $h16
let a[17] = $a17
let h[17] = $h17
let a[18] = $a18
let h[18] = $h18
let a[19] = $a19
let h[19] = $h19
let a[20] = $a20
let h[20] = $h20
let a[21] = $a21
let h[21] = $h21
let a[22] = $a22
let h[22] = $h22
let a[23] = $a23
let h[23] = $h23
let a[24] = $a24
let h[24] = $h24
let a[25] = $a25
let h[25] = $h25
let a[26] = $a26
let h[26] = $h26
let a[27] = $a27
let h[27] = $h27
let a[28] = $a28
let h[28] = $h28
let a[29] = $a29
let h[29] = $h29
let a[30] = $a30
let h[30] = $h30
let a[31] = $a31
let h[31] = $h31
let a_lo = a[0,30]
let a_hi = a[1,31]
* a falls as the code rises: each step is a(code) - a(code + 1)
let step = a_lo - a_hi
let max_step_ps = vecmax(abs(step))
let min_step_ps = vecmin(step)
let span_ps = a[0] - a[31]
let a_code0_ps = a[0]
let a_code31_ps = a[31]
let mean_step_ps = span_ps/31
let rest_ps = vecmax(abs(h - a))
print a
print max_step_ps min_step_ps mean_step_ps span_ps a_code0_ps a_code31_ps rest_ps
.endc
.end
