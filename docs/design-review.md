# Design review table

The project's record of the faults found by reading the plan (the architecture plan, section
"Design review"), each with the test or run that shows it closed, or the part that will bring one.
"Open" means no test shows it yet. Figures and verdicts come from the runs named; nothing here was
closed by reading alone.

## First review (R1 to R10)

| # | finding | fix in the design | shown by | state |
|---|---|---|---|---|
| R1 | DONE without a conversion | ctrl starts the done timer only after synchronised FIRED and PASSED (the counter's first-pass flag) | logic bench (`benches/logic/tb_gurtick_logic.sv`): hit long after START, hit soon after arming, no hit; row logic_bench | closed by the logic bench on the RTL and the synthesised netlist |
| R2 | the ring wakes random or full | CLR clamps every ring node to its resting level (odd stage outputs high, even low); ctrl holds CLR through the 32-cycle wake | row startup_low (wake bench: `idle_passes`, PASS pulses counted between EN and the first HIT) | see signoff/pending for its state at each corner |
| R3 | a narrow last pass corrupts a synchronous counter | ripple counter of toggle flops (bit 0 on PASS); passbuf's minimum-width latch | `benches/runt.sp`: after 15 clean passes, a runt (40 to 150 ps wide, or 45 to 65 % of the supply high) at the pass buffer's input into the counter's kit-cell netlist; rows runt_counts and runt_clean_reference at slow and fast | closed: both rows met at slow and fast (`signoff sim signoff/gurtick.toml runt --corner slow,fast`, 2026-12-21) |
| R4 | the longest pulse fills the ring | loop delay held at or above 5.5 ns (row loop_delay), ERR when PASS is high at done, OVF above 300 | logic bench: ring-full case (ERR), count above 300 (OVF), endless pulse (early OVF end); rows loop_delay and error_5ns | logic part closed by the logic bench; the rows as in signoff/pending |
| R5 | a header leaks when one rail is above the other | each header's gate driven from its own rail (VDDD straight from EN, VDDA behind a level shifter) | row pd_current at vdd 1.08 and 1.32 V with the logic supply at the corner's | see signoff/pending |
| R6 | the former's edge choice at the 5 ns end | dead zone of 0.12 to 0.28 ns set by a long-channel stage; the stop latch sees the clock four gates after the enable latch closes | `benches/deadzone.sp`: HIT swept -0.1 to +0.4 ns around the dead-zone edge, rows deadzone_runts, deadzone_edge, deadzone_tdz_lo/hi at every corner | closed by the deadzone rows at typical, slow and fast |
| R7 | the trim code lost on disable or failed trim | dac: latches on VDDA, written only while PD is low; the shrink leg follows T[4:0] only while TRIM and not PD; ctrl gives LOAD only on CODE_WR | wake bench reads CODE after a power-down (`code_kept_errors`); the disable-mid-trim and trim-error cases come with the trim sequencer | partly: the sequencer's cases are listed in signoff/pending (`trim-sequencer`) |
| R8 | ring noise does not fit its energy | the noise and energy trade measured (docs/design-notes.md) | rows noise_5ns and energy_5ns; `tools/ring_noise.py` | open: noise_5ns is a model row, listed in signoff/pending |
| R9 | logic energy priced ten times too low | ripple counter, clock-gated ctrl (sg13g2_lgcp_1) | energy bench prints `logic_share_pct`, the counter measured and the ctrl estimated from a transistor run of its netlist | see the energy row |
| R10 | trim range cannot absorb ring mismatch | binary-weighted shrink DAC with about 1.5 ps steps spanning about 48 to 0 ps of shrink | row trim_lands (model, mismatch samples) | open: model row, listed in signoff/pending |

## Second review (cases 1 to 6)

Cases found by a second reading of the plan. Each row says what was done and what shows it.

| case | finding, in short | what was done | shown by |
|---|---|---|---|
| 1 | done detection on bit 0 aliases with the loop delay | ctrl watches the synchronised COUNT[2], sampled at CLK/4, and ends the conversion when it is unchanged over 4 sample intervals (56 ns at the 3.5 ns minimum CLK, longer than the 36 ns COUNT[2] can stay still with a 9 ns loop) | logic bench: 9 ns loop at 3.5 ns and 4.7 ns CLK, exact count, no early DONE |
| 2 | the trim search aborts on trial codes it must pass | `benches/trim.py` (the search on transistors) takes an overflowing or endless trial as "a too small" and goes on at a lower code; only the final check fails the trim; ctrl ends any conversion at a count of 320 (early OVF) | trim runs recorded in trim/codes.csv; logic bench: endless pulse ends with OVF. The RTL sequencer is not built yet and must keep the same rule (listed in signoff/pending) |
| 3 | a HIT already high when the former is armed | the former arms only once HIT has been seen low after RST falls, and takes a rising edge | row former_armed_high and former_armed_high_fired (`benches/former.sp`) |
| 4 | no output tells which CLK edge ended the interval | new pin EDGE, driven by the former's stop latch: it rises right after the CLK edge that ended INJ; the coarse counter takes the edge just before EDGE rises | rows deadzone_edge (EDGE agrees with INJ in every case of the sweep) and former_edge_delay |
| 5 | LSB drift checked only without mismatch | a project row is planned: trimmed mismatch samples held to 20 to 30 ps at the supply and temperature extremes; it needs the model's mismatch runs | not built yet (listed in signoff/pending, `lsb-mismatch-drift`) |
| 6 | the wake is a fixed CLK count but CLK has no minimum period | a minimum CLK period of 3.5 ns is stated; the wake holds 32 cycles (112 ns at 3.5 ns, 150 ns at 4.7 ns); the bias must settle within about 100 ns of EN | wake bench at 4.7 ns; the run at 3.5 ns is not built yet (listed in signoff/pending, `wake-3p5ns`) |
