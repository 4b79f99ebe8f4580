..
   -------------------------------------------------------------------------------------------
   design_review.rst: faults found in the plan and the circuit
   -------------------------------------------------------------------------------------------

Design review table
===================

1. Scope
--------

This table records each fault found by the reviews of the plan and of the first circuit, with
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
     - new stage: one starved node finished by a bypass of the active starver, a kick dummy on each
       starver drain, a local RC on each stage's bias (doc/design-notes.md items 24 to 27)
     - development runs of 2026-12-22: a stage pair within 0.2 ps from 0.9 to 3 ns with ideal bias.
       The whole macro at code 5 then read 4.75 LSB at 0.3 ns (design notes item 42). Two causes
       found in ring-and-shrink decks with ideal bias (design notes item 44): the local RC's
       residue, met by the stage's other edge, and the odd stages' shared clamp line. A fix, a
       buffer on each clamp gate and an 8.6 ns local RC, gives 2 to 5 ns within 26.1 to 26.7 ps a
       pass there and -1.95 LSB at 0.3 ns in the macro at code 5; it is not yet adopted (its trim
       and wake margin are open, item 44). Open: row function_typical; the shrink-curve bench's
       +-2 % row is the next issue's
   * - R12
     - the loop's own shrink from mismatch exceeds the trim range
     - F
     - next issue (mismatch sizing, two-sided trim range)
     - row trim_lands; open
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
     - the pass watchdog expires: DONE with ERR
     - logic bench case; passbuf rows watchdog_*; closed on the blocks
   * - R16
     - passes before FIRED are counted
     - F
     - a pass while armed sets ERR
     - open (signoff/pending, armed-pass-err)
   * - R17
     - power-down sneak path from the kept code
     - R
     - next issue (isolation gate held by PD on VDDA)
     - row pd_current; open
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
     - trim-sequencer issue
     - open
   * - R22
     - the logic bench misses changes of the ctrl
     - R
     - the bench gained the watchdog cases and five planted mutants; the reset synchroniser and
       the remaining cases come with the trim-sequencer issue
     - logic bench; partly open
   * - R23
     - ring noise 7 times the row
     - R
     - next issue
     - row noise_5ns; open
   * - R24
     - a loop sigma of 8 ps does not fit the ring's energy
     - R
     - budget 12 ps (next issue)
     - open
   * - R25
     - 2 ps steps cannot span the trim range
     - R
     - steered shrink element (next issue)
     - row shrink_step; open
   * - R26
     - neither done detector works
     - F
     - pass watchdog in the pass buffer, restarted by one-shots on FIRED and on each rising PASS,
       starved from VBN; the ctrl ends on it
     - benches/passbuf.sp rows watchdog_typical, _slow, _fast and done_raw_*; logic bench
   * - R27
     - CI cannot run the locked rows in two hours
     - R
     - next issue (shrink-curve lsb bench, 0.5 s of CPU per ns)
     - open: CI on a clean clone took 38 minutes (commit b1f60a9, 2026-12-22) with the lsb and
       conv benches outside it; a macro run at the 10 ps step costs about 1.2 s of CPU per ns
   * - R28
     - co-simulated counter bits can be lost
     - F
     - bits 1 to 9 count inside the co-simulation; COUNT registered when DONE rises
     - benches/ctrl_cosim.sp row ctrl_count_still; logic bench
