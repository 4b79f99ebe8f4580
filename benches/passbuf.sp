* passbuf.sp: pass buffer and pass watchdog bench
* ==================================================================================================

* ---- Supplies and bias ---------------------------------------------------------------------------
VA    vdda  0     {vdd}
VD    vddd  0     {vddd}
* VBN from a replica of the ring's NMOS starver density, fed 10 uA by a PMOS-output source
VR    vref  0     {vdd}
IREFB rg    0     10u
XMR1  rg    rg    vref vref sg13_lv_pmos w=4u l=2u
XMR2  vbn   rg    vref vref sg13_lv_pmos w=4u l=2u
XND   vbn   vbn   0    0    sg13_lv_nmos w=1u l=4u
XCRG  rg    0     cparasitic c=20f
* the VBN line's decoupling in the macro
XCBN  vbn   0     cparasitic c=400f

* ---- Stimulus ------------------------------------------------------------------------------------
* Every source drives through 50 ohm. IN ramps as a ring node does: 0.4 ns, or the width when
* shorter. Train: a pulse every 7 ns from 15 ns to 120 ns, widths (ns)
*   0.2 0.3 0.5 0.8 1 1.5 2 3 4 5 5.7 5.7 0.2 5.7 0.4 1
* Runts 2 to 2.5 ns after slots 0 to 4: 100 and 150 ps with 50 ps edges, 0.8 ns at 0.5 and 0.6 of
* the supply, 150 ps. PASS is sampled 3 ns after each.
* Then FIRED falls at 140 ns and rises at 145 ns with no pass; IN is high from 165 to 200 ns (ring
* full); PD is high from 205 to 215 ns, over an IN pulse; CLR is high from 220 ns.
VINS  ins   0      pwl(
+ 0n 0 15n 0 15.2n {1*vdd} 15.4n 0 17.5n 0 17.55n {1*vdd} 17.6n {1*vdd} 17.65n 0 22n 0 22.3n
+ {1*vdd} 22.6n 0 24.5n 0 24.55n {1*vdd} 24.65n {1*vdd} 24.7n 0 29n 0 29.4n {1*vdd} 29.5n {1*vdd}
+ 29.9n 0 31n 0 31.3n {0.5*vdd} 31.8n {0.5*vdd} 32.1n 0 36n 0 36.4n {1*vdd} 36.8n {1*vdd} 37.2n 0
+ 38n 0 38.3n {0.6*vdd} 38.8n {0.6*vdd} 39.1n 0 43n 0 43.4n {1*vdd} 44n {1*vdd} 44.4n 0 45.5n 0
+ 45.55n {1*vdd} 45.65n {1*vdd} 45.7n 0 50n 0 50.4n {1*vdd} 51.5n {1*vdd} 51.9n 0 57n 0 57.4n
+ {1*vdd} 59n {1*vdd} 59.4n 0 64n 0 64.4n {1*vdd} 67n {1*vdd} 67.4n 0 71n 0 71.4n {1*vdd} 75n
+ {1*vdd} 75.4n 0 78n 0 78.4n {1*vdd} 83n {1*vdd} 83.4n 0 85n 0 85.4n {1*vdd} 90.7n {1*vdd} 91.1n
+ 0 92n 0 92.4n {1*vdd} 97.7n {1*vdd} 98.1n 0 99n 0 99.2n {1*vdd} 99.4n 0 106n 0 106.4n {1*vdd}
+ 111.7n {1*vdd} 112.1n 0 113n 0 113.4n {1*vdd} 113.8n 0 120n 0 120.4n {1*vdd} 121n {1*vdd} 121.4n
+ 0 165n 0 165.4n {1*vdd} 200n {1*vdd} 200.4n 0 207n 0 207.4n {1*vdd} 209n {1*vdd} 209.4n 0 )
RIN   ins   in     50
VFIS  fis   0      pwl(0n 0 8n 0 8.05n {vdd} 140n {vdd} 140.05n 0 145n 0 145.05n {vdd})
RFI   fis   fired  50
VCLS  cls   0      pwl(0n {vdd} 5n {vdd} 5.05n 0 220n 0 220.05n {vdd})
RCL   cls   clr    50
VPDS  pds   0      pwl(0n 0 205n 0 205.05n {vdd} 215n {vdd} 215.05n 0)
RPD   pds   pd     50
* the flop starts from reset, so the operating point holds no half-set latch
VRBS  rbs   0      pwl(0n 0 2n 0 2.05n {vddd})
RRB   rbs   resetb 50

* ---- Block and load ------------------------------------------------------------------------------
XB    in pass fired clr pd vbn vdda 0 done_raw passbuf
* bit 0 of the ripple counter, toggling
XFF   q qn pass qn resetb vddd 0 sg13g2_dfrbp_1
XCP   pass      0 cparasitic c=5f
XCD   done_raw  0 cparasitic c=5f

* ---- Analysis ------------------------------------------------------------------------------------
.tran 10p 226n

.control
set num_threads=1
save v(vdda) v(pass) v(done_raw) v(fired) i(va) i(vins)
run

* ---- Measures ------------------------------------------------------------------------------------
* Fixed instants and windows inside the run: none of them can fail.
* block energy over slots 5 to 15, eleven passes and no runt (VA feeds the block alone)
meas tran q_train  integ i(va)       from=49.5n to=126.5n
* input charge on the 5 ns pulse's rising ramp
meas tran q_in     integ i(vins)     from=78n   to=79n
* PASS 3 ns after each runt
meas tran pass_r0  find  v(pass)     at=20.65n
meas tran pass_r1  find  v(pass)     at=27.7n
meas tran pass_r2  find  v(pass)     at=35.1n
meas tran pass_r3  find  v(pass)     at=42.1n
meas tran pass_r4  find  v(pass)     at=48.7n
* PASS under PD; DONE_RAW under PD and under CLR
meas tran pass_pdw max   v(pass)     from=205.5n to=214n
meas tran done_pd  find  v(done_raw) at=212n
meas tran done_clr find  v(done_raw) at=224n
meas tran vsup     find  v(vdda)     at=1n

let th = vsup/2
let tv = time
let pv = v(pass)
let dv = v(done_raw)
let fv = v(fired)
let n  = length(tv)
compose widths values 0.2e-9 0.3e-9 0.5e-9 0.8e-9 1e-9 1.5e-9 2e-9 3e-9 4e-9 5e-9 5.7e-9 5.7e-9 0.2e-9 5.7e-9 0.4e-9 1e-9
let seen = 0*widths

* ---- PASS pulses ---------------------------------------------------------------------------------
* A pulse rising within 1.2 ns of a slot's start is that slot's pass; any other is a runt's.
let wmin     = 1
let stretch  = -1
let runts    = 0
let lastpass = -1
let fullrise = -1
let trise    = -1
let i = 1
while i < n
  let a = pv[i-1]
  let b = pv[i]
  if (a lt th) and (b ge th)
    let trise = tv[i-1] + (th-a)/(b-a)*(tv[i]-tv[i-1])
    if (tv[i] gt 160n) and (tv[i] lt 170n)
      let fullrise = trise
    end
  end
  if (a ge th) and (b lt th) and (trise gt 0)
    let tfall = tv[i-1] + (th-a)/(b-a)*(tv[i]-tv[i-1])
    let w = tfall - trise
    if (trise gt 14n) and (trise lt 128n)
      if w lt wmin
        let wmin = w
      end
      let slot = floor((trise - 15n)/7n)
      let off  = trise - 15n - slot*7n
      if off lt 1.2n
        let seen[slot] = 1
        let lastpass = trise
        if widths[slot] ge 1n
          if (w - widths[slot]) gt stretch
            let stretch = w - widths[slot]
          end
        end
      else
        let runts = runts + 1
      end
    end
    let trise = -1
  end
  let i = i + 1
end

* ---- DONE_RAW ------------------------------------------------------------------------------------
* any high level during the train, and the first rise after each restart
let early   = 0
let tdlast  = -1
let tdfired = -1
let tdfull  = -1
let tfired  = -1
let i = 1
while i < n
  let a = dv[i-1]
  let b = dv[i]
  if (b ge th) and (tv[i] gt 9n) and (tv[i] lt lastpass + 7n)
    let early = 1
  end
  if (a lt th) and (b ge th)
    let tc = tv[i-1] + (th-a)/(b-a)*(tv[i]-tv[i-1])
    if (tdlast lt 0) and (tc gt lastpass) and (tc lt 140n)
      let tdlast = tc
    end
    if (tdfired lt 0) and (tc gt 145n) and (tc lt 165n)
      let tdfired = tc
    end
    if (tdfull lt 0) and (tc gt 165n) and (tc lt 200n)
      let tdfull = tc
    end
  end
  let fa = fv[i-1]
  let fb = fv[i]
  if (fa lt th) and (fb ge th) and (tv[i] gt 144n)
    let tfired = tv[i-1] + (th-fa)/(fb-fa)*(tv[i]-tv[i-1])
  end
  let i = i + 1
end

* ---- Figures -------------------------------------------------------------------------------------
* A missing event prints 0 for a width and 999 for a time, which fail their rows.
let pass_min_width_ns      = 0
if wmin lt 1
  let pass_min_width_ns    = wmin*1e9
end
let pass_stretch_max_ns    = stretch*1e9
let pass_missed            = length(widths) - mean(seen)*length(seen)
let runt_passes            = runts
let pass_stuck             = (pass_r0 gt th) or (pass_r1 gt th) or (pass_r2 gt th) or (pass_r3 gt th) or (pass_r4 gt th)
let pass_pd                = pass_pdw gt th
let watchdog_ns            = 999
let watchdog_after_pass_ns = 999
let watchdog_full_ns       = 999
if (tdfired gt 0) and (tfired gt 0)
  let watchdog_ns            = (tdfired - tfired)*1e9
end
if (tdlast gt 0) and (lastpass gt 0)
  let watchdog_after_pass_ns = (tdlast - lastpass)*1e9
end
if (tdfull gt 0) and (fullrise gt 0)
  let watchdog_full_ns       = (tdfull - fullrise)*1e9
end
let done_raw_early         = early
let done_raw_pd            = (done_pd gt th) or (done_clr gt th)
let e_pass_fj              = -q_train*vsup/11*1e15
let in_load_ff             = -q_in/vsup*1e15

echo "pass_min_width_ns = $&pass_min_width_ns"
echo "pass_stretch_max_ns = $&pass_stretch_max_ns"
echo "pass_missed = $&pass_missed"
echo "runt_passes = $&runt_passes"
echo "pass_stuck = $&pass_stuck"
echo "pass_pd = $&pass_pd"
echo "watchdog_ns = $&watchdog_ns"
echo "watchdog_after_pass_ns = $&watchdog_after_pass_ns"
echo "watchdog_full_ns = $&watchdog_full_ns"
echo "done_raw_early = $&done_raw_early"
echo "done_raw_pd = $&done_raw_pd"
echo "e_pass_fj = $&e_pass_fj"
echo "in_load_ff = $&in_load_ff"
.endc

.end
