..
   -------------------------------------------------------------------------------------------
   design_review.rst: faults found in the plan and the circuit
   -------------------------------------------------------------------------------------------

Design review table
===================

1. Scope
--------

This table records each fault found by the reviews of the plan and of the first two circuits, with
its severity, the fix or the reason for none, and the test or run that shows it closed, or the
part that will bring one. Severity: F blocks function, R misses a row, H is hygiene. "Open" means
that no test shows the fix yet. Figures come from the runs named; nothing here was closed by
reading alone.

2. Review of the plan
---------------------

The first review worked cases through the plan before any circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 4 30 33

   * - #
     - failing case
     - sev
     - fix
     - test or run, state
   * - R1
     - a HIT 20 ns after START finds DONE high with count 0
     - F
     - done only after a synchronised FIRED and the first pass; then on the pass watchdog (R26)
     - logic bench: late hit, early hit, no hit (row logic_bench); closed
   * - R2
     - the ring wakes in a random or full state
     - F
     - CLR clamps each ring stage's starved node to its resting level; bias first, CLR released
       after the 32-cycle wake
     - row startup_low (wake bench): 0 passes at typical (2026-12-22); open at slow and fast,
       which have no trim code yet (signoff/pending)
   * - R3
     - a narrow last pass corrupts a synchronous counter
     - F
     - ripple counter of toggle flops; minimum-width PASS
     - benches/runt.sp, rows runt_counts and runt_clean_reference at slow and fast
   * - R4
     - the longest pulse fills the ring at fast
     - F
     - loop delay held at or above 5.5 ns; ERR when PASS is high at done; OVF above 300
     - logic bench ring-full and OVF cases (closed); rows loop_delay and error_5ns (open,
       signoff/pending)
   * - R5
     - a header leaks when one rail is 0.24 V above the other
     - R
     - each header's gate driven from its own rail behind a level shifter
     - row pd_current at both rail splits: met at fast; open at typical and slow (R17 and the
       slow operating point, signoff/pending)
   * - R6
     - the former's edge choice at the 5 ns end
     - F
     - CLK at most 4.7 ns; a dead zone that tracks process
     - benches/deadzone.sp, rows deadzone_* at every corner; closed
   * - R7
     - the trim code lost on disable or on a failed trim
     - R
     - trial codes reach the shrink leg through a selector that falls back to the latches; LOAD only
       on CODE_WR (TRIM_OK with the sequencer)
     - row code_kept (wake bench): 0 codes changed at typical (2026-12-22), open at slow and fast;
       the disable and trim-error cases come with the sequencer
   * - R8
     - ring noise does not fit its energy
     - R
     - starvers at low gm/ID, the ring's energy a floor
     - rows noise_5ns and energy_5ns; open (model not built, signoff/pending)
   * - R9
     - logic energy priced ten times too low
     - R
     - ripple counter, clock-gated ctrl stopped while the ring runs (R14)
     - typical bench prints logic_share_pct from its 5 ns conversion (README.md, results)
   * - R10
     - the trim range cannot absorb ring mismatch
     - R
     - replaced by R24 and R25
     - row trim_lands (model); open

3. Second reading of the plan
-----------------------------

Six cases came from a second reading of the plan, before the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - case
     - finding
     - what was done, and what shows it
   * - 1
     - done detection on bit 0 aliases with the loop delay
     - superseded by the pass watchdog (R26); logic bench
   * - 2
     - the trim search aborts on trial codes it must pass
     - benches/trim.py takes an overflowing trial as "a too small"; the ctrl ends a count of 320
       with OVF (logic bench)
   * - 3
     - a HIT already high when the former is armed
     - the former arms once HIT was low; rows former_armed_high and former_armed_high_fired
   * - 4
     - no output tells which CLK edge ended the interval
     - pin EDGE; rows deadzone_edge and former_edge_delay
   * - 5
     - LSB drift checked only without mismatch
     - project row planned with the model (signoff/pending, lsb-mismatch-drift)
   * - 6
     - the wake is a CLK count but CLK has no minimum period
     - minimum CLK period 3.5 ns stated; the 3.5 ns wake run is open (signoff/pending, wake-3p5ns)

4. Review of the first circuit
------------------------------

The second round simulated failing cases on the first landed circuit, and a further reading of
the revised plan added R24 to R28.

.. list-table::
   :header-rows: 1
   :widths: 5 28 4 30 33

   * - #
     - failing case
     - sev
     - fix
     - test or run, state
   * - R11
     - the ring's shrink depends on pulse width: 1 ns reads 5 instead of about 40
     - F
     - the stage rebuilt at its planned size (design notes item 47): starvers behind a local gate
       resistor, idle holds that keep each starver drain at its rail until its own edge, tail
       devices after the trip; three rounds
     - open. The shrink-curve bench (twelve passes a width, row shrink_linear at the trimmed code)
       at code 20 reads 26.3 to 30.1 ps over 1.8 to 5.74 ns with consecutive slots alternating by
       2 to 3 ps, first passes 15 to 35 ps high, and pulses of 1.3 ns and less dying (2026-12-23);
       the 1 ns interval reads 16, which is 2.5 LSB high after the correction, where the first
       circuit read 5 (row function_typical, signoff/pending)
   * - R12
     - the loop's own shrink from mismatch exceeds the trim range
     - F
     - starvers and trip devices sized from the kit's mismatch (R24, R29); two-sided steered trim
       element of 84 ps (R25)
     - row ring_loop_sigma, 20 samples: 21.5 ps against 12 (benches/ring_loop.sp, 2026-12-23);
       open, and row trim_lands waits for the model
   * - R13
     - macro runs voided by co-simulation time reversals, and too slow
     - F
     - counter bits 1 to 9 and the COUNT register inside the co-simulated ctrl, its clock stopped
       while the ring runs; the largest time step cut to 10 ps, below which the shrink per pass no
       longer moves (design notes, item 37); a run with a reversal is kept only when RST was
       released, the code read back and DONE came
     - benches/macro.py checks; typical bench at code 5: six conversions, 0 reversals (make
       typical, 2026-12-22); the run's CPU time is R27's
   * - R14
     - the ctrl's clock runs through the whole conversion
     - R
     - clock stopped from FIRED to DONE_RAW
     - logic bench, row logic_gated_edges (7 edges a conversion); closed for the logic
   * - R15
     - FIRED without a pass hangs
     - F
     - the pass watchdog expires: DONE with ERR when no pass came since FIRED
     - logic bench case "FIRED with no pass" (row logic_bench, 0 failures, 2026-12-23); passbuf
       rows watchdog_*; closed on the logic and the blocks
   * - R16
     - passes before FIRED are counted
     - F
     - a pass while armed before FIRED sets ERR
     - logic bench cases of stray passes (row logic_bench); closed for the logic
   * - R17
     - power-down sneak path from the kept code
     - R
     - a latched bit reaches VDDA_SW only through an isolation NOR held by PD on VDDA
     - development deck at fast, 105 C, 1.32 V: 0.167 uA from VDDA with code 31 latched (design
       notes item 46); row pd_current not rerun on this dac, and the ramped pd bench is the next
       issue's: open
   * - R18
     - the pass buffer's latch can stay set after a runt
     - F
     - the width latch is reset from a delayed copy of its own output and cleared by PD and CLR
     - benches/passbuf.sp, rows pass_after_runt and pass_min_width at every corner
   * - R19
     - CLR clamps weaker than the nodes they hold
     - F
     - each stage is clamped on its starved node, sized to beat the bypassed path in series
     - open: a ring-full flush case comes with the shrink-curve bench
   * - R20
     - benches that pass while the circuit fails
     - R
     - next issue
     - open
   * - R21
     - flow constraints dropped while the flow passes
     - R
     - STA-1554 removed (-through, -to, clocked input delays); the synchroniser D pins under
       set_max_delay; benches/flow/run.py fails on STA-1554 and on an unconstrained endpoint not
       listed with its reason
     - flow bench (0 violations, slack met at slow and fast, 2026-12-23); tests/test_flow.py; closed
   * - R22
     - the logic bench misses changes of the ctrl
     - R
     - reset synchroniser; cases START in wake and in a run, RST_N low mid-conversion and mid-trim;
       the logic fault trim_keeps_bit_at_target
     - logic bench and 29 mutants in tests/test_logic.py, all caught; the synchronisers'
       second-stage clears cannot be seen by any bench (design notes item 45); closed otherwise
   * - R23
     - ring noise 7 times the row
     - R
     - starvers at gm/ID 4 with area, one trip inverter (R34)
     - make noise: 4.95 LSB at 5 ns over a record of 1000 conversions (design notes, noise of the
       ring stage); row noise_5ns is the model's; open
   * - R24
     - a loop sigma of 8 ps does not fit the ring's energy
     - R
     - budget 12 ps; ring energy 276 pJ a 5 ns conversion
     - row ring_loop_sigma: 21.5 ps (the small gates in the width path, not the starvers, dominate:
       design notes item 47); open
   * - R25
     - 2 ps steps cannot span the trim range
     - R
     - steered two-sided element: a from +68.8 to -15.6 ps over codes 0 to 31
     - row shrink_step (signoff/shrink.toml): largest step 4.2 / 5.7 / 3.9 ps at typical / slow /
       fast, met on the schematic; the span, 84.3 ps, is 0.7 ps short of the plan's 85; open until
       drawn
   * - R26
     - neither done detector works
     - F
     - pass watchdog in the pass buffer, restarted by one-shots on FIRED and on each rising PASS,
       starved from VBN; the ctrl ends on it
     - benches/passbuf.sp rows watchdog_typical, _slow, _fast and done_raw_*; logic bench
   * - R27
     - CI cannot run the locked rows in two hours
     - R
     - benches keep no store (R32); the cost of each macro run printed from rusage (R31)
     - open: the lsb and conv benches still run outside CI; CI time in README.md
   * - R28
     - co-simulated counter bits can be lost
     - F
     - bits 1 to 9 count inside the co-simulation; COUNT registered when DONE rises
     - benches/ctrl_cosim.sp row ctrl_count_still; logic bench

5. Review of the second circuit
-------------------------------

The third round reviewed the ring of one starved node a stage, its mismatch and its simulation
cost, and a reading of the ring row against the kit added R34 to R37. A reading of the documents
against the macro's decks added R38.

.. list-table::
   :header-rows: 1
   :widths: 5 28 4 30 33

   * - #
     - failing case
     - sev
     - fix
     - test or run, state
   * - R29
     - the stage's loop mismatch is 7 times its budget (sigma 89 ps)
     - F
     - the stage rebuilt: 17 um2 starvers at gm/ID 4, a 2.8 um2 trip inverter, 2 and 3.2 um switches
     - row ring_loop_sigma: 21.5 ps over 20 samples at typical (2026-12-23); open
   * - R30
     - R11 open on the closed loop: the 0.3 ns pulse starts near the width where pulses die
     - R
     - the rebuilt stage; T0 and the loop by the plan's rules
     - open: the 0.95 ns pulse dies in its first pass and 1.3 ns after six at code 20 (shrink-curve
       bench, 2026-12-23); W_lin is near 1.6 ns against 0.3 ns + T0 = 0.94 ns, so the 0.3 ns
       interval reads 15.15 LSB high (row function_typical, design notes item 49); the former's T0
       and the loop are unchanged
   * - R31
     - a macro run costs 2.6 times its budget
     - R
     - fewer devices a stage (16, and the ring 201); rusage figures in every macro run; the largest
       step checked at half and double
     - open: about 1.1 s of CPU a ns (README.md); on the ring alone at trtol 7, 5 ps steps agree
       with 10 ps within 0.14 ps a pass and 20 ps steps move the shrink by 2.3 to 2.6 ps, so the
       step stays at 10 ps; the macro at trtol 1 is not run (design notes item 48)
   * - R32
     - benches reuse each other's runs
     - H
     - the run store removed; every bench simulates its own decks
     - benches/macro.py and its tests (tests/test_macro.py: no earlier waves read); closed
   * - R33
     - rows never measured in CI
     - R
     - next issue (the lsb and conv benches at their corners in CI)
     - open
   * - R34
     - the 1/f of trip points and starvers, repeated every pass, sets the stage's size
     - R
     - the noise estimate counts the trip and output inverters' 1/f and the record of 1000
       conversions
     - make noise: trip inverter 1/f 2.62 LSB, starvers' 1/f 1.57 LSB, thermal 3.68 LSB, total
       4.95 LSB (2026-12-23); open
   * - R35
     - bias lines sized by the noise cannot settle within the wake
     - R
     - driven lines: replica diodes, one-stage amplifiers and wake helpers (design notes item 46)
     - rows bias_vbn_settling, bias_vbp_settling (open: 0.58 / 1.13 / 0.95 mV and 2.63 / 1.09 /
       1.17 mV at typical / slow / fast, three attempts), bias_vbsn_settling and
       bias_vbsp_settling (met), phase-margin rows (met, 81.6 degrees at the least)
   * - R36
     - the untrimmed loop asymmetry drifts beyond the +-9 % room
     - R
     - steps near 2.75 ps (mean 2.72 ps at typical)
     - project row lsb-mismatch-drift waits for the model; open
   * - R37
     - headroom worst at fast, 105 C, 1.08 V; large trip devices switch late
     - F
     - one trip inverter of 2.8 um2 with a light output node; switches sized for the starvers'
       headroom
     - row ring_crossing_hot: 186 mV against 50 (benches/ring_loop.sp at fast, 1.08 V,
       2026-12-23); open
   * - R38
     - the documents gave the 4.9 ns error and the trimmed LSB beyond the runs made
     - R
     - README.md and signoff/pending narrowed (design notes items 50, 51)
     - open: no project bench yet times a hit after the wake or trims and runs a at the
       temperature ends
