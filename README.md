# Gurtick

Gurtick is the fine interpolator of a Nutt time-capture peripheral on IHP SG13G2. It turns the 0.3
to 5 ns interval between a hit edge and the next system-clock edge into a count with a trimmed 25 ps
LSB, by the cyclic pulse-shrinking method: the interval becomes a pulse that circulates in a
non-inverting ring and loses a fixed width on each pass; a ripple counter tallies the passes until
the pulse vanishes. T = n a + Toffset, with a and Toffset from a two-point correction with 4 ns and
2 ns pulses (`gurtick/convert.py`). Devices are sg13_lv at 1.2 V (1.08 to 1.32 V, -40 to 105 C).
The system clock CLK has a period of 3.5 to 4.7 ns.

This is the second circuit: every block exists on transistors, the ring at its planned stage size,
and the macro converts at typical but misses the 1.5 LSB error row at both ends: below 2 ns, where
the ring's narrowest linear width is above the 0.3 ns interval's pulse, and at 4.9 ns for a
conversion after the wake. The typical bench's +0.45 LSB at 4.9 ns is for an interval ending at
CLK edge 43, 193 ns after EN, while the dac's wake helpers are still on. Many rows of the
specification are not met yet; signoff/pending lists each one with its figure and reason.

## Block diagram

```
 VDDA ─► pdsw ─► VDDA_SW (analog)      VDDD ─► pdsw ─► VDDD_SW (logic)     EN ─► pdsw ─► PD, RST_N
 IREF 10 uA ─► dac ─► VBN, VBP (driven ring lines)   VBSN, VBSP (steered trim legs: 5-bit code; latches on VDDA)
 HIT, CLK ─► former ─INJ─► ring [merge + 12 starved stages] ─OUT─┬─► passbuf ─PASS─► counter ─► COUNT[9:0]
                │ ▲ RST        ▲ FB, CLR                        │        (ripple, kit cells)
             EDGE, FIRED       └──────── shrink ◄───────────────┘
 CLK ─► ctrl (clock-gated): wake, arm, done, flags, trim sequencer ─► RST, CLR, DONE, OVF, ERR, LOAD, TRIAL
```

| block | file | what it is |
|---|---|---|
| former | cells/former.spice | latch-based pulse former: INJ = interval + T0 (0.61 to 0.74 ns), dead zone 0.2 to 0.25 ns, arms only once HIT was low, EDGE marks the CLK edge that ended the interval |
| ring | cells/ring.spice | merge OR(INJ, FB) and 12 inverting stages: starvers at gm/ID 4 (17 um2 each, 38 and 19 uA) behind a 50 kohm local gate resistor, switches next to the starved node, a 2.8 um2 trip inverter, one output inverter, tail devices and idle holds that keep each starver drain at its rail until its own edge; CLR clamps each starved node to its resting level |
| shrink | cells/shrink.spice | non-inverting trim element: its leading edge starved by VBSN, its trailing edge by VBSP, whose currents the code steers between them |
| dac | cells/dac.spice | replica diodes of the ring's starvers and one-stage amplifiers driving VBN and VBP, wake helpers for the first 270 to 370 ns; the trim legs steered by binary groups of 0.15 um fingers; code latches on always-on VDDA (data from TRIAL while TRIM is high, else CODE_IN), reaching the switched domain only through an isolation gate held by PD; trial/latched code selector |
| passbuf | cells/passbuf.spice | Schmitt trigger, minimum-width latch reset from its own delayed output, PASS low in power-down; pass watchdog (DONE_RAW about 1.5 loop delays after the last pass) |
| pdsw | cells/pdsw.spice | PMOS headers, each gate driven from its own rail; level shifter; RST_N |
| counter, ctrl, trim | rtl/*.sv | ripple counter of toggle flops (bit 0 and PASSED on kit-cell transistors in macro runs, bits 1 to 9 inside the ctrl); ctrl with a reset synchroniser, wake count, done on DONE_RAW, ERR on a ring full, on no pass since FIRED and on a pass before FIRED, OVF, early end at 320, its clock stopped while the ring runs, COUNT registered at DONE; trim sequencer (rtl/gurtick_trim.sv): five-step binary search toward D = N - N' = 80, then D checked in 72 to 90, TRIM_OK with one LOAD of the code found or TRIM_ERR with none |
| gurtick | cells/gurtick.spice | the macro; pins VDDA VDDD VSS IREF EN HIT CLK START DONE COUNT[9:0] OVF ERR TRIM CODE_IN[4:0] CODE_WR CODE[4:0] TRIM_OK TRIM_ERR EDGE |

Macro runs simulate every analog block on transistors (schematics with the kit's cparasitic wire
estimates; no layout yet), bit 0 of the counter on the kit's cell transistors, and the ctrl with
counter bits 1 to 9 as its synthesised gate-level netlist co-simulated in Icarus through ngspice's
d_cosim (doc/design-notes.md says why).

## Results

Figures from the schematic (no layout is drawn yet); each names the run that made it. The full
list of what is met and what is not is the verdict of `signoff run signoff/gurtick.toml` and
signoff/pending.

| figure | value | limit | run | from |
|---|---|---|---|---|
| trim code and LSB a at typical | code 20, a = 25.32 ps (N = 132 at 4 ns, N' = 53 at 2 ns); trials 16, 24, 21 and 22 gave 35.71, 13.61, 22.99 and 19.80 ps | 20 to 30 ps | `make trim CORNER=typical` (2026-12-23, 2 hours wall on 8 cores); slow and fast not run. Unmet over temperature: at the trimmed code the LSB falls below 20 ps at -40 C and rises above 30 ps at 105 C (doc/design-notes.md item 50) | schematic |
| conversion error at typical, two-point correction from 4 and 2 ns | +15.15 / +2.5 / 0 / -0.5 / 0 / +0.45 LSB at 0.3 / 1 / 2 / 3 / 4 / 4.9 ns (counts 1, 16, 53, 92, 132, 168); unmet below 2 ns: the 0.3 ns interval's 0.94 ns pulse dies in its first pass, and the stage's W_lin is near 1.6 ns (doc/design-notes.md item 49). Each conversion is timed to CLK edge 43, 193 ns after EN, while the dac's wake helpers are still on; a conversion after the wake misses 1.5 LSB at 4.9 ns (item 51) | 1.5 LSB | `signoff run signoff/gurtick.toml`, typical bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic and kit-cell transistors |
| energy of a 4.9 ns conversion at typical | 321.88 pJ: VDDA 282.22, counter front 12.53, ctrl 12.15, reference 14.98; logic share 7.7 % | 400 pJ | typical bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic and kit-cell transistors |
| conversion time of a 4.9 ns interval, loop delay | 1.260 us, 7.36 ns at code 20 | 3 us at slow (stretch), >= 5.5 ns | as above | schematic |
| enable to a valid conversion, idle passes, code kept | 151.1 ns (first code 54 against 53 settled), 0 passes, 0 codes changed at typical; slow and fast have no trim code | 200 ns, 0, 0 | wake bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic and kit-cell transistors |
| bias lines at the first hit, in the macro's wake | VBN 0.34, VBP 0.63, VBSN 0.09, VBSP 0.34 mV at typical (VBP and VBSP from VDDA_SW), against each line 100 clocks later | 1 mV | `signoff sim signoff/gurtick.toml wake --corner typical` (2026-12-23) | schematic and kit-cell transistors |
| CPU time of a macro run | 1.19 s a ns (4.9 ns conversion), 0.85 to 1.13 s a ns for the shorter ones, each run alone on a quiet machine; 1.66 to 2.38 s a ns in CI, where the benches share the 8 cores | 0.5 s a ns | `rusage all` in each run (development runs, 2026-12-23, doc/design-notes.md item 48; typical bench, CI run on a clean clone, commit c22bd82 (2026-12-23)) | 655 PSP devices and the co-simulated logic |
| shrink per pass against width, code 20 | 29.18 / 26.32 / 27.94 / 26.81 / 28.54 / 27.08 / 30.09 / 26.70 ps at 1.8 / 2.4 / 3 / 3.6 / 4.2 / 4.8 / 5.3 / 5.74 ns (passes 2 to 12), a = 27.0 ps over 2.6 to 4.7 ns; the 0.95 ns pulse (0.3 ns + T0) dies in its first pass and 1.3 ns after six (doc/design-notes.md item 49); row figure 100 % | +-2 % of a from 0.3 ns + T0 (row shrink_linear) | shrink_curve bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| loop's own shrink, sigma of 20 fixed-seed samples | 21.5 ps | 12 ps (row ring_loop_sigma) | ring_loop bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| ring crossing at fast, 105 C, 1.08 V | 186 mV | 50 mV (row ring_crossing_hot) | ring_loop bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| ring and shrink element energy, 5 ns conversion | 276 pJ (1.38 pJ a pass, 200 passes) | 280 pJ (the plan's ring budget) | benches/ring_loop.sp at typical (build/dev ring3, 2026-12-23; doc/design-notes.md item 47) | schematic |
| bias lines at the first hit after a wake | VBN 0.58 / 1.13 / 0.95 mV, VBP 2.63 / 1.09 / 1.17 mV (typical / slow / fast); VBSN and VBSP at most 0.23 and 0.82 mV | 1 mV (rows bias_*_settling) | bias_settling bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| bias amplifiers' phase margin on the ring's line load | at least 81.6 (VBN) and 82.9 (VBP) degrees over typical, slow and fast, boosted and idle | project rows | bias_stability bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| trim element span and steps | +68.8 to -15.6 ps over codes 0 to 31 (84.3 ps), largest step 4.2 / 5.7 / 3.9 ps (typical / slow / fast) | span 85 ps, steps near 2.75 ps (row shrink_step) | `signoff sim signoff/shrink.toml shrink_steps --corner typical,slow,fast` (2026-12-23) | schematic |
| dac trim legs, smallest step over 20 samples | 15.5 nA, monotonic | monotonic (row dac_monotonic) | `signoff sim signoff/dac.toml dac_steps --samples 20` (2026-12-23) | schematic |
| pass buffer | narrowest PASS 0.57 ns; last pass to DONE_RAW 11.04 / 13.49 / 9.03 ns (typical / slow / fast) | project rows | passbuf bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| former T0 (INJ width minus interval) | 0.613 to 0.737 ns over the corners, 5.9 ps spread over the interval | project row 0.5 to 0.8 ns | former bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| former dead zone | 0.20 to 0.25 ns at every corner, no runt in the sweep | project rows 0.12 to 0.28 ns, 0 runts | deadzone bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic |
| power-down current | typical 0.0053 / 0.0066 uA and fast, 105 C 0.454 / 0.492 uA with VDDA at 1.08 / 1.32 V; slow does not simulate at either supply (operating point) | 2 uA | pd bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | schematic and kit-cell transistors |
| logic bench and reset test, with the trim sequencer | 0 failures, 0 unknown outputs, 7 gated clock edges a conversion | 0, 0, at most 8 | `python3 benches/logic/run.py`, CI run on a clean clone, commit c22bd82 (2026-12-23) | RTL and synthesised netlist in Icarus |
| logic flow | 0 route violations; setup slack 0.357 / 1.528 ns, hold slack 0.238 / 0.066 ns (slow / fast, 5 % derate, 3.5 ns CLK) | 0, >= 0 | `python3 benches/flow/run.py`, CI run on a clean clone, commit c22bd82 (2026-12-23) | routed layout of the logic |
| ctrl energy in a 21-pass conversion | 12.15 pJ | (20 pJ budget of the ctrl) | `benches/ctrl_energy.sp` through the typical bench, CI run on a clean clone, commit c22bd82 (2026-12-23) | kit-cell transistors |
| rms noise at 5 ns, record of 1000 conversions | 4.95 LSB (estimate from .noise: thermal 3.68, trip inverter 1/f 2.62, starvers' 1/f 1.57, output inverter 1/f 1.26 LSB) | 2 LSB (model row) | `make noise` (typical, 2026-12-23) | schematic, .noise estimate |
| largest time step | ring and shrink element alone at trtol 7: 5 ps and 10 ps agree within 0.14 ps a pass, 20 ps moves it by 2.3 to 2.6 ps; the macro's counts move by a few with trtol 1 in place of its xtrtol 7 | 1 ps a pass | ring_loop deck with its `.tran` changed (build/dev, 2026-12-23; doc/design-notes.md item 48); no project bench runs the macro at trtol 1 | schematic |

CI (`.ci/run` on a clean clone with CI set, empty HOME, 8 cores, 2026-12-23): commit c22bd82 took
43 minutes and ended SIGNOFF OPEN for every configuration; the typical bench's 4.9 ns conversion
sets the length. With CI set, the lsb and conv benches stop at their start (several core-hours).

## Commands

- `make typical`: builds the logic and runs the whole macro at the typical corner (six intervals from
  0.3 to 4.9 ns after two-point correction), the main job. It reads the typical trim code from
  trim/codes.csv (`make trim CORNER=typical`) and stops with a message when the record is missing
  or was made on other netlists.
- `make test`: the test command: pytest, then `signoff run` on every configuration in signoff/.

Other targets: `make trim CORNER=typical|slow|fast` (the trim search on transistors, recorded in
trim/codes.csv), `make shrink-curve CORNER=...` (ring, shrink element, dac and pass buffer fed single
pulses of 0.6 to 5.74 ns: the shrink per pass against width at the trimmed code, or at the codes in
SHRINK_CODES), `make tables` (gm/ID and delay tables in tables/), `make noise` (the ring's noise
estimate over a record of 1000 conversions), `make logic` (synthesis into build/logic/).

## Trim handshake

The trim sequencer in the logic runs the production trim through the macro's pins; DONE, COUNT,
OVF and ERR act as in a normal conversion. `make trim` does not drive the sequencer yet: it runs
the same search from Python on transistors (signoff/pending, trim-through-sequencer).

1. With EN high and the wake over, raise TRIM and keep it high until TRIM_OK or TRIM_ERR rises.
2. Wait for DONE high with TRIM_OK and TRIM_ERR low: the trim has started.
3. Wait for DONE low (armed for the next pulse), or for TRIM_OK or TRIM_ERR high (the trim is over).
4. When it is over, drop TRIM. Otherwise send the next pulse, 4 ns (Tref) for the odd pulses of the
   trim and 2 ns (Tref/2) for the even ones, wait for DONE high and go to step 3.

A trim is six pairs of pulses: five steps of a binary search toward D = N - N' = 80 (a = 25 ps), then
a check of the code found, which must give D in 72 to 90. TRIM_OK and LOAD rise together one clock
after the last DONE, and the code found is latched. ERR in any conversion, OVF in the check,
N' >= N, or D outside the window ends the trim with TRIM_ERR and leaves the latched code as it was;
OVF in a search step drops that step's bit and the search goes on. START and CODE_WR are not taken
while TRIM is high. TRIM dropped mid-trim gives TRIM_ERR once the conversion in hand is over, and the
latched code stays.

## Tools the project needs

ngspice 45 with its Icarus co-simulation library (ivlng), Yosys with read_slang, Icarus Verilog,
Python 3 with pytest and numpy, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's
sign-off command. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending.
