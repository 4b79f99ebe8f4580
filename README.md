# Gurtick

Gurtick is the fine interpolator of a Nutt time-capture peripheral on IHP SG13G2. It turns the 0.3
to 5 ns interval between a hit edge and the next system-clock edge into a count with a trimmed 25 ps
LSB, by the cyclic pulse-shrinking method: the interval becomes a pulse that circulates in a
non-inverting ring and loses a fixed width on each pass; a ripple counter tallies the passes until
the pulse vanishes. T = n a + Toffset, with a and Toffset from a two-point correction with 4 ns and
2 ns pulses (`gurtick/convert.py`). Devices are sg13_lv at 1.2 V (1.08 to 1.32 V, -40 to 105 C).
The system clock CLK has a period of 3.5 to 4.7 ns.

This is a first cut: every block exists on transistors and the macro converts at typical, but most
rows of the specification are not met yet. signoff/pending lists each one with its figure and reason.

## Block diagram

```
 VDDA ─► pdsw ─► VDDA_SW (analog)      VDDD ─► pdsw ─► VDDD_SW (logic)     EN ─► pdsw ─► PD, RST_N
 IREF 10 uA ─► dac ─► VBN, VBP (ring legs)   VBS (shrink leg: 5-bit code; code latches on VDDA)
 HIT, CLK ─► former ─INJ─► ring [merge + 12 starved stages] ─OUT─┬─► passbuf ─PASS─► counter ─► COUNT[9:0]
                │ ▲ RST        ▲ FB, CLR                        │        (ripple, kit cells)
             EDGE, FIRED       └──────── shrink ◄───────────────┘
 CLK ─► ctrl (clock-gated): wake, arm, done, flags, code load ─► RST, CLR, DONE, OVF, ERR, LOAD
```

| block | file | what it is |
|---|---|---|
| former | cells/former.spice | latch-based pulse former: INJ = interval + T0 (0.61 to 0.74 ns), dead zone 0.2 to 0.25 ns, arms only once HIT was low, EDGE marks the CLK edge that ended the interval |
| ring | cells/ring.spice | merge OR(INJ, FB) and 12 inverting stages: a current-starved node finished by a bypass of the active starver, kick dummies, a local RC on the bias, two restoring inverters; CLR clamps each starved node to its resting level |
| shrink | cells/shrink.spice | non-inverting; its leading edge is starved by the code-set VBS leg |
| dac | cells/dac.spice | mirrors IREF into VBN, VBP and the 5-bit binary-weighted VBS leg (separate unit instances and dummies); code latches on always-on VDDA, trial/latched code selector |
| passbuf | cells/passbuf.spice | Schmitt trigger, minimum-width latch reset from its own delayed output, PASS low in power-down; pass watchdog (DONE_RAW about 1.5 loop delays after the last pass) |
| pdsw | cells/pdsw.spice | PMOS headers, each gate driven from its own rail; level shifter; RST_N |
| counter, ctrl | rtl/*.sv | ripple counter of toggle flops (bit 0 and PASSED on kit-cell transistors in macro runs, bits 1 to 9 inside the ctrl); ctrl with wake count, done on DONE_RAW, ERR, OVF, early end at 320, its clock stopped while the ring runs, COUNT registered at DONE |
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
| trim code and LSB a at typical | code 5, a = 26.667 ps (N = 142 at 4 ns, N' = 67 at 2 ns) | 20 to 30 ps | `make trim CORNER=typical` (2026-12-22); slow and fast not run | schematic |
| conversion error at typical, two-point correction from 4 and 2 ns | +4.75 / +2.5 / 0 / -1.5 / 0 / 0 LSB at 0.3 / 1 / 2 / 3 / 4 / 4.8 ns (counts 8, 32, 67, 103, 142, 172); unmet below 2 ns, the shrink is about 7 % larger at narrow widths (doc/design-notes.md item 42) | 1.5 LSB | `make typical` (2026-12-22) | schematic and kit-cell transistors |
| energy of a 4.8 ns conversion at typical | 142.27 pJ: VDDA 104.85, counter front 12.37, ctrl 10.35, reference 14.70; logic share 16 % | 400 pJ | `make typical` (2026-12-22) | schematic and kit-cell transistors |
| conversion time of a 4.8 ns interval, loop delay | 1.222 us, 6.976 ns at code 5 | 3 us at slow (stretch), >= 5.5 ns | `make typical` (2026-12-22) | schematic |
| enable to a valid conversion, idle passes, code kept | 151.1 ns, 0 passes, 0 codes changed at typical; slow and fast have no trim code yet | 200 ns, 0, 0 | `signoff sim signoff/gurtick.toml wake --corner typical` (2026-12-22) | schematic and kit-cell transistors |
| ring shrink per pass against width | code 5: 24.3, 28.3, 26.3, 29.0, 29.2, 24.6, 24.3 ps a pass at 1.2, 1.7, 2.3, 3, 3.8, 4.6, 5.64 ns (spread 18.6 %); codes 0, 16, 31 spread 16.3, 30.3, 90.2 % over 1.2 to 5.64 ns; pulses of 0.8 ns die at codes 0 and 5, 0.5 ns at every code | +-2 % of a (project row, next issue) | `make shrink-curve CORNER=typical` (2026-12-22) | schematic |
| pass buffer and watchdog | narrowest PASS 0.65 / 0.91 / 0.57 ns; last pass to DONE_RAW 10.8 / 13.0 / 8.8 ns (typical / slow / fast) | project rows | `signoff sim signoff/gurtick.toml passbuf --corner typical,slow,fast` (2026-12-22) | schematic |
| former T0 (INJ width minus interval) | 0.638 to 0.640 ns typical, 0.61 to 0.74 ns over the corners | project row 0.5 to 0.8 ns | `signoff sim signoff/gurtick.toml former --corner typical,slow,fast` (2026-12-21) | schematic |
| former dead zone | 0.20 to 0.25 ns at every corner, no runt in the sweep | project rows 0.12 to 0.28 ns, 0 runts | `signoff sim signoff/gurtick.toml deadzone --corner typical,slow,fast` (2026-12-21) | schematic |
| runt into the counter (R3) | count moves by 0 or 1 in every case at slow and fast | 0 bad copies | CI run on a clean clone, commit a408502 (2026-12-22) | schematic and kit-cell transistors |
| power-down current | fast 105 C: 0.47 / 0.51 uA with VDDA at 1.08 / 1.32 V; typical: 0.005 uA at 1.08 V and 70.1 uA at 1.32 V (unmet, latched code sneak path); slow does not simulate at either supply (operating point) | 2 uA | CI run on a clean clone, commit a408502 (2026-12-22) | schematic and kit-cell transistors |
| logic bench and reset test | 0 failures, 0 unknown outputs, 7 gated clock edges a conversion | 0, 0, at most 8 | `python3 benches/logic/run.py` (2026-12-22) | RTL and synthesised netlist in Icarus |
| logic flow | 0 route violations; setup slack 0.263 / 1.489 ns, hold slack 0.285 / 0.091 ns (slow / fast, 5 % derate, 3.5 ns CLK) | 0, >= 0 | `python3 benches/flow/run.py` (2026-12-22) | routed layout of the logic |
| ctrl energy in a 21-pass conversion | 10.35 pJ | (20 pJ budget of the ctrl) | `benches/ctrl_energy.sp` through `macro.ctrl_energy_per_conversion`, typical (2026-12-22) | kit-cell transistors |
| rms noise at 5 ns | 14.4 LSB (estimate from .noise, this ring stage: 9.6 white, 10.8 starvers' 1/f) | 2 LSB (model row) | `make noise` (typical, 2026-12-22) | schematic, .noise estimate |
| a over supply at code 16 | 16.0 / 17.6 / 19.0 ps at 1.08 / 1.2 / 1.32 V | 20 to 30 ps at the trimmed code | development decks (build/dev, typical, 2026-12-22; doc/design-notes.md, a over supply) | schematic |

CI (`.ci/run` on a clean clone, 8 cores, 2026-12-22): commit b1f60a9 took 38 minutes (213 minutes
of CPU) and ended SIGNOFF OPEN for every configuration; the typical bench's 4.8 ns conversion sets
the length.

## Commands

- `make typical`: builds the logic and runs the whole macro at the typical corner (six intervals from
  0.3 to 4.8 ns after two-point correction), the main job. It reads the typical trim code from
  trim/codes.csv (`make trim CORNER=typical`) and stops with a message when the record is missing
  or was made on other netlists.
- `make test`: the test command: pytest, then `signoff run` on every configuration in signoff/.

Other targets: `make trim CORNER=typical|slow|fast` (the trim search on transistors, recorded in
trim/codes.csv), `make shrink-curve CORNER=...` (ring, shrink element, dac and pass buffer fed single
pulses of 0.5 to 5.64 ns: the shrink per pass against width at codes 0, 5, 16 and 31), `make tables` (gm/ID and delay tables in tables/), `make noise` (the ring's jitter
estimate and the noise-energy trade), `make logic` (synthesis into build/logic/).

## Tools the project needs

ngspice 45 with its Icarus co-simulation library (ivlng), Yosys with read_slang, Icarus Verilog,
Python 3 with pytest and numpy, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's
sign-off command. The last line of `signoff run` is the verdict: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed stands in signoff/pending.
