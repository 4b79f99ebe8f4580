# Design notes

Design failures met while building the first cut of the macro, each with its cause and fix, and
the figures the next round starts from. Every figure names the run that made it. "build/dev" runs
are development decks of the blocks (ideal bias sources where said), not sign-off benches; the
commands of the sign-off benches are in README.md.

## Figures to start the next round from

### Noise of the ring stage (typical, estimate from .noise)

`python3 tools/ring_noise.py --corner typical --keep build/dev/noise/run` (the command of `make
noise`, 2026-12-23, 51 s wall), on the stage of cells/ring.spice as of item 47 round 3, biased by
the dac of cells/dac.spice on an ideal 10 uA IREF, twelve stages on each line. ngspice has no
periodic noise analysis: these are estimates from .noise at held operating points and from a
transient for the slopes and windows. The noise row is the spread of a record of 1000 back-to-back
conversions of one 5 ns interval: one conversion lasts 1.583 us (225.6 passes of 6.81 ns, the
watchdog's 1.5 loop delays and the ctrl's re-arm of 8 clocks), so the record is 1.583 ms and the 1/f
integrals start at 632 Hz.

The terms add in quadrature; the table gives each at 5 ns, with a = 25 ps.

| term | ps | LSB |
|---|---|---|
| starvers' thermal (channel and switch 79.1 ps, local 50 kohm resistors 37.3 ps) | 87.5 | 3.50 |
| trip inverter's thermal | 27.6 | 1.10 |
| output inverter's thermal | 8.6 | 0.35 |
| starvers' 1/f | 39.3 | 1.57 |
| trip inverter's 1/f | 65.4 | 2.62 |
| output inverter's 1/f | 31.6 | 1.26 |
| bias lines | 1.2 | 0.05 |
| total | 123.7 | 4.95 |

The row asks for 2 LSB (noise_5ns, a model row). The P edge dominates the thermal part: half the
N current (18.6 against 37.8 uA) over a longer window (514 against 430 ps). The local resistors are
a noise source as well as a kick filter: below about 20 MHz their noise through the starver's gate
is about nine times the channel's. The trip inverter's 1/f follows the plan's rule (44 uV rms over
the record's band, 2.05 ps per mV a pass, 226 passes); the output inverter's 1/f and the resistors'
noise were not in the plan. Ending the starvers' window halfway through the trip inverter's delay
gives 4.59 LSB, taking the held current flat above 1 GHz gives 4.65 LSB, and integrating the 1/f from
1 Hz gives 6.02 LSB. The stage of round 1 of item 47 gave 4.94 LSB; the stage before this issue
gave 14.4 LSB from 1 Hz. Not run: slow and fast, and a transient with injected noise.

### Drift of a with VDD (typical)

See the section "a over supply" below, measured in development decks on the stage before item 47;
the supply sweep has not been run on the stage of item 47.

## Design failures, cause and fix

1. **Merge NOR2 miswired.** The first cut put both series PMOS drains on the NOR output, so FB could
   not pull the merge up once INJ fell: the pulse went round once and died. Fix: the first PMOS
   drains onto the series node. (build/dev loop deck, typical.)
2. **Ring filled on the first passes.** A first cut of 12 plain starved inverters at 10 uA gave a
   3.8 ns loop: a 3 ns pulse left an 0.8 ns gap, and the slow (1.2 ns) starved edges swallowed it:
   the ring filled. Fix: currents set for a loop near 7 ns, and two small restoring inverters after
   each starved inverter so edges are sharp and a gap of one stage delay still passes.
3. **Shrink element far too slow.** With 0.6 ns edges on its node x, a was the difference of two
   0.6 ns delays and swung by hundreds of ps with the code. Fix: x kept near 3 fF with a strong
   unstarved pull-up, so a is set by the VBS-starved pull-down alone (tens of ps).
4. **Bias lines kicked by the starvers.** Each edge couples through the starvers' gate-drain
   capacitance into VBN, VBP and VBS (40 mV on VBS with 3 fF of wire). Because the lines recover in
   tens of ns, the leading and trailing edges of a pulse saw different biases and a varied from pass
   to pass by up to 100 ps (build/dev dloop runs with the dac against ideal bias sources: with
   ideal sources the width was steady to within a few ps). Fix so far: MIM capacitors on the three
   lines (384, 600 and 294 fF) and the shrink's pull-up taken off the shared VBP line. Not cured:
   with the dac, a still wanders by 10 to 40 ps over the first five passes and by about 10 ps later
   (dloop runs of 2026-12-21, codes 0 to 31). This is the main open fault of the cut; the next round
   needs stiffer bias lines (larger diode currents or a replica buffer, which brings a stability
   row) or starvers that do not kick them (current steering in the shrink element).
5. **VBP slewed for 165 ns at wake.** Its decoupling capacitor went to VDDA_SW, so VBP rose with the
   rail and the 5 uA diode leg had to pull it down. Fix: capacitor to VSS; the diode then pulls VBP
   up with its full current at once.
6. **The unit-reference line settled in 40 ns (tau).** 47 unit PMOS of w=0.5 l=2 um on a 0.5 uA
   leg. Fix: w=0.3 l=1 um units on a 1.6 uA leg.
7. **Slow tail on the starved node.** After the restoring inverter tripped, node s crept to the
   rail for another 1 to 2 ns (the starver's drain node shares its charge), so the next edge started
   from a level that depended on the pulse width: a rose from 75 to 357 ps as the pulse shrank from
   5 to 2 ns (build/dev ideal-bias loop, typical). Fix: a completion pair in each stage (series
   devices on IN and t) that finishes s to the rail once t has switched.
8. **Unequal edges in a stage.** The N edge took 724 ps and the P edge 439 ps (the PMOS starver's
   large drain dumps charge into s), so inside the ring a 1 ns pulse alternated between 1.06 and
   0.77 ns and died. Fix: NMOS starver 3x a VBN unit, PMOS starver 0.93x the VBP diode: 506 and
   559 ps (build/dev stage runs, typical).
9. **Several rings in one deck.** Five rings side by side in one ngspice run gave widths that rose
   and fell by 30 to 60 ps a pass; the same ring alone held its width to a few ps at reltol 1e-4
   and 1e-5. The shared time step of unrelated circuits spoils the timing accuracy; every bench
   simulates one ring a run.
10. **The synthesised logic on transistors is too slow.** 209 kit cells took 12 minutes for 100 ns
    in ngspice; a conversion lasts about 2 us. Fix: the ripple counter stays on kit-cell transistors
    (it sees PASS and any runt); the ctrl runs as its gate-level netlist in Icarus through d_cosim,
    behind kit buffer cells on transistors. The energy bench adds the ctrl's energy from a
    transistor run of its netlist, and says it is an estimate. The power-down bench uses the ctrl on
    transistors (a short run).
11. **Former's dead zone too long (0.26 ns typical, over 0.375 ns slow).** Eight short gates and a
    loaded latch node on the hit path scaled 2.3x from fast to slow. Fix: the enable latch closes
    several gates into the clock chain so the short-gate terms cancel, and a long-channel stage sets
    the rest (T_dz 0.20 to 0.25 ns at every corner, deadzone bench).
12. **Former stop decided too close to the clock.** With the stop gate two gates after the enable
    latch, a late decision delayed the stop by 46 ps. Fix: the stop gate takes the clock four gates
    after the latch closes (worst width error 1.1 ps typical, 5.6 ps slow).
13. **T0 from short-channel gates moved 2.3x over the corners.** Fix: T0 and T_dz from long-channel
    stages (l = 0.85 to 1.75 um), which move less than about 10 % (T0 0.61 to 0.74 ns).
14. **Logic synthesis: ports reordered.** read_slang reorders the top's ports; the SPICE converter
    takes the order from the synthesis script and fails unless every port is named once.
15. **Logic bench races.** DONE's time was read in the step it rose; START changed exactly on a clock
    edge. Fix: inputs change a quarter period after the edge; times are taken when `wait` returns.
16. **Stale synchronisers under clock gating.** The synchroniser of FIRED, PASS and PASSED froze
    while the clock was gated, so a re-arm could see old values. Fix: their second stage is cleared
    while RST or CLR is held.
17. **Runt bench preloaded too fast.** The first runt deck counted 15 clean pulses at 1 GHz before the
    runt; at slow the counter lost one of them (every copy read 14). The ring passes come every
    7 ns or so; the deck now preloads at one pulse every 4 ns and the rows are met at slow and fast.
18. **Macro runs are slow.** Once the ring runs, a macro run costs about 2.7 s of run time per ns
    (build/dev, typical, 200 ps largest step): a 4 ns conversion takes about an hour, the trim
    search about 3 hours a corner. The co-simulated ctrl is not the cause: the ctrl as ngspice's own
    XSPICE gates (tried, then removed) ran no faster and stopped with "timestep too small" right
    after the hit, and a first comparison against held ctrl outputs was void (that run had stopped
    at 19 ns). So no trim code is recorded yet, and the benches that read it stop at their start.
    The next round must cut the ring's simulation cost (fewer devices per stage, or a shorter
    conversion) before the macro benches can run in CI.
19. **The ctrl costs 1.67 pJ per running CLK cycle** (`benches/ctrl_energy.sp`, transistors,
    typical; 32 fJ a flop times about 50 flops). About 425 cycles run in a 2 us conversion: about
    0.7 nJ, above the 400 pJ row by itself. The ctrl must gate its clock harder while the ring runs
    (the COUNT synchronisers every fourth cycle, or the run state on CLK/4).
20. **"Timestep too small" in ring stage 5.** A macro run stopped 2.7 ns after the hit, as stage 5's
    restoring inverter tripped: the completion pair and the restoring inverter form a latch, and its
    snap with minimum-length devices could not be resolved. Fix: the pair's devices gated by t are
    0.5 um long; the same deck then ran past 240 ns with the pulse circulating (build/dev, typical).
21. **The bench reference stalled the operating point.** In power-down the IREF input is open, and
    the bench's PMOS mirror node stopped a run at fast ("trouble with node rg"). Fix: the reference's
    own node and wire capacitance (20 fF each) in the bench; the reference also has its own supply
    now, so the VDDA current is the macro's alone (it had counted the reference's 10 uA diode leg).
22. **Power-down at slow would not simulate.** With the ctrl's kit-cell netlist unpowered behind the
    off header, the slow-corner pd run took over 30 minutes (killed); with the co-simulated ctrl its
    operating point fails at once ("Transient op failed, timestep too small"). Open: the pd bench
    needs a defined start for the floating switched rails (for example powering up with EN low from
    a ramp) before it gives a slow figure.
23. **Noise estimate: bias-line noise 11x too low.** A 1 kohm noiseless filter used to separate the
    local noise loaded VBN at AC. Fix: drive the filter from a unity VCVS.

24. **The ring's shrink depended on pulse width (review finding R11).** Cause, found on an open chain
    of the new stage with ideal bias (build/dev chain decks, typical, 2 ps largest step, 2026-12-22):
    when the bypass device that finishes the starved node turns off, its gate kick lifts the
    starver's drain node sp 20 mV above the rail, and only the idle starver drains it, with a 0.3 ns
    time constant. The next edge then starts from a state that depends on the time since the last
    one: a pair of stages shrank a 1 ns pulse by 10.7 ps, a 1.5 ns pulse by 1.8 ps and a 3 ns pulse
    by nothing. Fix: a dummy device on sp and sn, driven from the stage output in antiphase, sized
    0.24x the bypass (0.5x over-cancels to +8 ps, 0.22x leaves -1.7 ps); the pair's error is then
    within 0.2 ps from 0.9 to 3 ns. The old completion pair in series with IN (items 7 and 20) is gone.
25. **Starvers nearer the output were slower, not faster.** With the switches at the rails and the
    starvers next to s, the starvers' own channel (W L Cox, 20 fF at 2.25 x 1 um) hung on s whenever
    it sat at the starver's rail: a stage took 0.6 to 1.2 ns whatever the width, so the delay only
    scaled with L squared. Fix: starvers at the rails, switches next to s.
26. **Two starved inverters a stage lost narrow pulses.** A stage of two starved inverters without
    restoring gates had edges of 0.5 ns and 0.05 ns (the PMOS starver's drain dumped its charge on
    the node): a 1 ns pulse came out of the first stage 0.58 ns wide and died in the second. Fix:
    one starved node a stage, restored by two inverters, with the bypass of item 24.
27. **Bias lines kicked by the starvers shared between the two edges of a pulse.** With the dac's
    lines (384 and 600 fF) the ring's shrink per pass swung between 25 and 135 ps with a period of
    about 13 passes (build/dev ring runs with the dac, code 16, 5.6 ns pulse); with ideal bias it held
    84 ps within 1 ps from 5.6 to 1.3 ns. Cause: each starver's change between triode and saturation
    moves about 0.4 fC on its gate line, 4 to 8 mV of ripple, and an edge in flight sees the kicks of
    the pulse's other edge, whose phase moves with the width. Eight times the line capacitance cut
    the swing to +-13 ps. Fix: every stage takes VBN and VBP through its own 50 kohm and a 2 x 2 um
    MOS capacitor (2.5 ns), so another stage's kick is filtered within an edge; the shrink per pass
    then held 82 to 86.5 ps from 5.5 to 1.5 ns (build/dev, dac with 3 pF lines, 7.4 ns loop).
    The remaining 5 % slope with width is open (see signoff/pending).
28. **A dev deck stopped with "timestep too small" at every breakpoint.** A deck tied the dac's
    code and power-down inputs straight to one ideal 0 V source; the transmission gates of the code
    selector then put ideal sources across a channel, and ngspice failed at the first breakpoint
    after the operating point. Fix: every bench source through 50 ohm, as the sign-off benches do.

29. **One clamp device a stage broke the pair cancellation.** With a PMOS clamp on the odd stages'
    starved node and an NMOS clamp on the even ones, odd and even stages differed and every pair lost
    8 to 12 ps: 48 ps over the twelve stages (build/dev first-pass widths, ideal bias, typical). Fix:
    each stage carries both clamp devices, the unused one held off; the twelve stages then lose 6 ps.
30. **The shrink element's loss stopped following the code.** With the starver made wider for a
    smaller loss, its 0.5 um switch limited the pull-down: 10, 9 and 8 ps at VBS 0.46, 0.50 and
    0.54 V, too little range for a trim. Fix: a 1 um switch and a 4 um starver, 26, 16 and 9 ps
    (build/dev sweep of the element alone, typical, 2026-12-22).
31. **Loop delay against the watchdog.** The twin clamps of item 29 slowed the loop to 9.2 ns, below
    the 1.25x margin of the pass watchdog (10.6 ns at typical), which would end a conversion between
    two passes. Fix: starvers 1.3x wider, loop 6.9 ns with ideal bias.
32. **Co-simulation time reversals.** With a largest time step of 200 ps, a macro run printed "time
    reversal" in the Icarus shim at the CLK edge that ends the wake and then stopped with "timestep
    too small" 31 ns after the hit (build/dev smoke run, typical). At 50 ps the same run went on to
    its end. A reversal is now accepted by the macro benches only when the run shows every output it
    depends on: RST released before the hit, the code read back from the dac, DONE and the COUNT
    register after it.
33. **Pass buffer (from its block bench, benches/passbuf.sp).** A 6-transistor Schmitt trigger switched
    up at 74 % of the supply at slow, and 0.2 to 0.3 ns pulses gave no PASS: hysteresis now on the
    PMOS side only. The first watchdog one-shot pulled the precharge gate only to 0.6 V, so the
    timeout depended on what restarted it (6.8, 11 or 14 ns): the PASS one-shot now ends at the
    latch's buffered delayed copy and FIRED's lasts 0.8 ns. A threshold detector at L 0.13 um gave a
    timeout 1.34x typical at slow and 0.74x at fast: the ramp devices are L 1 um like the VBN diode and
    the detector L 0.18 um (1.20x and 0.81x). Two series ramp devices spread the timeout 7 % over
    mismatch; four give 2 %.
34. **Done taken from DONE_RAW's level or edge alone (logic).** A watchdog that expired while armed
    is high when a late hit comes; read as a level it ended the conversion at once, and as an edge it
    missed an expiry that raced FIRED. Fix: a flop clocked by DONE_RAW and held clear while FIRED is
    low, ANDed with DONE_RAW's level, then synchronised (logic bench cases "slow watchdog restart" and
    "watchdog expiry at FIRED").
35. **The ctrl's clock stopped while the ring runs (R14).** 7 gated edges a conversion in the logic
    bench, against 360 before; 10.3 pJ for the ctrl in a 21-pass conversion on kit-cell transistors
    at typical (the deck that became benches/ctrl_energy.sp, 2026-12-22).
36. **Icarus refused a vector driven by an assign and by always_ff.** Bit 0 of the split counter came
    from an assign and bits 1 to 9 from flops; the toggle clocks of bits 1 to 9 now come from a
    separate wire.

37. **In the whole macro the pulse stopped shrinking near 1.5 ns.** A 1 ns conversion at code 8
    (build/dev smoke run of benches/macro.py's deck, typical, 2026-12-22, 700 ns) held its PASS
    pulse at 1.49 to 1.52 ns for 70 passes and never ended, while the ring, shrink element, dac and
    pass buffer alone (build/dev stall deck, 5 ps largest step) lost 25 ps a pass down to 0.74 ns.
    Two causes, found on 2026-12-22 (build/dev smoke runs g8_5p, g8_10p, v1 to v8 and block decks
    stall50, st_10p, st_20p, st_tr1, st_tr3, b1, b2, all typical):
    - The largest time step. The macro decks stepped at up to 50 ps (the print step); the block
      deck at 5 ps. The block deck at 50 ps stalls the same way (1.39 to 1.40 ns for 45 passes), at
      20 ps it loses 14 to 34 ps a pass, at 10 ps it matches the 5 ps run within 1 ps a pass.
      Tightening the truncation-error tolerance instead (trtol 1 or 3 at 50 ps) still stalled. Fix:
      every macro run now steps at 10 ps at most (benches/macro.py, `tmax`); the macro at 5 ps and
      at 10 ps agree within 1 ps a pass. The three checks that this item listed before (an 8.4 pF
      decap, the watchdog's own VBN, CLK stopped) all ran at 50 ps and proved nothing.
    - The VDDA header's ripple. At 10 ps the macro's shrink swung between 9 and 37 ps a pass as the
      width fell (v1), where the block deck keeps 20 to 27 ps. With the VDDA header replaced by a
      short (v4, and v5 with both headers) the swing went back to the block deck's; an ideal
      reference (v2), FIRED high at the pass buffer (b1) and the counter's bit 0 on PASS (b2)
      changed nothing. The ring's edges draw their charge through the header's 20 um PMOS with
      nothing behind it but wire, so VDDA_SW dips 10 to 15 mV at each edge and the pulse's trailing
      edge meets the dips that its leading edge left. Fix: a 4 pF MIM reservoir on VDDA_SW in
      cells/pdsw.spice (52 um square). With it the shrink goes 23, 24, 25, 24, 22, 18, 18, 22,
      23 ps a pass from 1.7 ns down to 0.8 ns (v7); 2 pF still dipped to 16 ps (v6), 8.4 pF gave
      19 to 24 ps (v3).
    What is left is the ring's own dependence on width: 17.6 to 25 ps in the macro, 20.5 to 25.5 ps
    in the block deck, against the plan's 2 % above W_lin. It is the shrink-curve bench's to
    measure and the next ring's to cure.
38. **Power-down current from the latched code (review finding R17, open).** The pd bench keeps EN
    low from power-up, so the dac's latches on VDDA settle in an arbitrary state, and a latched bit
    drives the selector on the unpowered VDDA_SW: 107.5 uA at typical with VDDA at 1.32 V and 24.6 uA
    at slow with 1.08 V, while fast now reads 0.46 to 0.52 uA (CI run of commit 84217fc, clean clone,
    2026-12-22). The isolation gate held by PD on VDDA is the next issue's.
39. **The runt bench timed out at slow.** Seven copies of the new pass buffer (86 devices) and the
    whole counter did not finish in 30 minutes at slow in CI, nor in 52 minutes on a quiet machine.
    Cause: not the transient but its operating point, which fell into gmin stepping at slow and
    -40 C and was still there after 6 minutes (build/dev runt_slow2, 2026-12-22); 76 ns of
    transient take 13.5 minutes of CPU there. Fix: the deck skips the operating point (uic) and
    holds CLR high for its first 2 ns, which sets the flops and the pass buffers' width latches
    before the first pulse at 3 ns. Slow: 0 bad copies, clean copy 16 (build/dev runt_uic, 807 s
    of CPU); fast: met (`signoff sim signoff/gurtick.toml runt --corner fast`, 2026-12-22).
40. **KLU.** With `.option klu` the macro run of item 37 (v8 against v7) took 909 s of CPU against
    972 s and gave the same widths within 1 ps a pass; the macro decks use it.
41. **The trim search at typical.** `make trim CORNER=typical` (2026-12-22, 80 minutes wall on 8
    cores) found code 5. The trials, with N at 4 ns and N' at 2 ns:

    | code | a | N | N' | step |
    |---|---|---|---|---|
    | 16 | overflow (OVF at count 309) | - | - | bit 4 not taken |
    | 8 | 21.28 ps | 175 | 81 | bit 3 not taken |
    | 4 | 28.99 ps | 131 | 62 | bit 2 taken |
    | 6 | 24.69 ps | 152 | 71 | bit 1 not taken |
    | 5 | 26.67 ps | 142 | 67 | bit 0 taken |

    The search takes a bit while a stays above 25 ps, so it lands above the target: 26.67 ps, with
    code 6 at 24.69 ps the nearer one. The step between codes is 1.7 to 2.3 ps from code 4 to
    code 8, within the plan's 3 ps; the range that such steps span over 31 codes is what review
    finding R25 questions (the steered element of the next issue). Code 5's two conversions ran as identical decks during round 2 (build/dev, the
    same deck text and netlists) and round 3 took them from the run store (benches/macro.py), so
    its wall time was one round shorter; the store reuses a run only for the same deck on the same
    netlists, logic and models.
42. **Narrow intervals read long: the shrink is larger at narrow widths (review finding R11,
    open).** At code 5 the typical bench's conversions read, after the two-point correction from 4
    and 2 ns, +4.75 LSB at 0.3 ns and +2.5 LSB at 1 ns (counts 8 and 32 where the line from 2 and
    4 ns gives 3.3 and 29.5). The PASS widths of the trim's 4 ns conversion at code 5 (the pass
    buffer's output tracks the ring's pulse above its minimum width) show why: the pulse loses
    25.0 ps a pass from 4.7 to 4.2 ns, 26.0 to 27.7 ps down to 3.1 ns, 28.0 to 30.2 ps from 3.1 to
    1.4 ns and 27.0 ps from 1.4 to 0.85 ns, where it dies (last widths 0.85 and 0.78 ns). The 2 to
    4 ns correction sees widths from 2.6 to 4.6 ns only; below them every pass takes about 7 %
    more, so the 0.3 ns conversion ends about five passes later than the line says. The other
    codes show the same shape (code 8: 19.6 ps at 4.5 ns, 22.6 to 24.2 ps from 2.6 to 0.9 ns;
    code 2: 32.1 to 36.4 ps). Row function_typical asks for 1.5 LSB, which needs the mean shrink
    below 2.6 ns within about 2.5 % of a. The block decks of item 37 gave the same trend without the
    logic, so it is the ring with its bias and supply network, not the counter. Next: the
    shrink-curve bench (`make shrink-curve`) to find which of the bias lines' recovery, the
    VDDA_SW reservoir and the stage itself sets the slope, then a fix, a new trim and the typical
    bench again.

    The shrink-curve bench (`make shrink-curve CORNER=typical`, 2026-12-22) shows the same shape
    on single pulses at code 5: 24.3, 28.3, 26.3, 29.0, 29.2, 24.6 and 24.3 ps a pass at 1.2, 1.7,
    2.3, 3, 3.8, 4.6 and 5.64 ns. It takes three steps a width, which scatter by 2 to 3 ps, so its
    spread (18.6 %) overstates the shape; ten or more passes a width are needed to resolve 2 %.
    Changes to the stage's local bias RC and the dac's capacitors were tried on that bench's
    code-5 deck, not on the macro (build/dev r11 v0 to v6, typical, 2026-12-22), with the stage-5 and stage-6 bias nodes
    saved. As drawn (v0) each stage's local node swings 25 mV (N) and 37 mV (P, against VDDA_SW)
    peak to peak with its own edges and relaxes with the 2.5 ns RC, VDDA_SW swings 18 mV and the
    shared VBP 15 mV against VDDA_SW:

    | deck | change | shrink per pass at 1.2 / 1.7 / 2.3 / 3 / 3.8 / 4.6 / 5.64 ns | loop |
    |---|---|---|---|
    | v0 | as drawn | 24.3 / 28.3 / 26.2 / 29.0 / 29.2 / 24.6 / 24.3 ps | 6.98 ns |
    | v1 | local R 50 kohm to 500 ohm | 51.9 / -3.4 / 69.3 / 2.6 / 20.3 / 46.4 / 18.6 ps | 7.49 ns |
    | v2 | local capacitors 4x (w = 8 um) | 24.2 / 30.2 / 27.3 / 28.2 / 27.5 / 29.7 / 30.5 ps | 7.43 ns |
    | v3 | the dac's 600 fF VBP capacitor to VDDA_SW, not VSS | 23.2 / 27.3 / 24.6 / 28.1 / 27.9 / 22.7 / 22.4 ps | 6.97 ns |
    | v4 | v2 and v3 together | 36.8 / 34.6 / 30.6 / 29.3 / 27.6 / 30.1 / 29.7 ps | 7.54 ns |
    | v5 | local R 5 kohm (0.25 ns) | 37.1 / 27.0 / 32.1 / 28.8 / 28.4 / 31.5 / 29.5 ps | 7.12 ns |
    | v6 | v5 with the dac's VBN and VBP capacitors 10x (3.8 and 6 pF) | 37.9 / 32.8 / 30.8 / 30.5 / 32.8 / 30.4 / 27.2 ps | 7.12 ns |

    Without the local R every stage sees the shared lines' kicks and the shrink loses all order
    (v1), so the RC stays. Four times the local capacitance cuts the local swing to 6 mV (N) and
    13 mV (P) but not the shape, which moves to the wide end; VBP still swings 20 mV against
    VDDA_SW there. With VBP's capacitor to VDDA_SW (v3) VBP follows the supply within 1.7 mV, and
    the shape stays that of v0: the supply's dips are not the cause. v4 is not a fair case: VBP
    was still 90 mV from its level at the first pulses (the slow wake of item 5).

    In v0 and v3 the shrink is nearly the same at W and at T - W (T the 7 ns loop): 24.3 at 1.2
    and 5.64 ns, 29.0 and 29.2 at 3 and 3.8 ns. That is what a stage's local node gives when each
    edge leaves a kick that decays with the 2.5 ns RC: an edge meets the other edge's residue
    from W or T - W before. In v0 at 3 ns, stage 5's local VBN rises 17 mV during its own (N)
    edge, is left 2.4 mV low after it and recovers over about 3 ns; the stage's P edge 3 ns later
    moves it by 1 to 2 mV, and its local VBP moves about 1.5 mV at the N edge. A shorter RC (v5),
    even with ten times the shared capacitance (v6), gives no flatter curve. The next round should
    remove the charge that one edge leaves on the other starver's local node (the bypass turning
    off and the kick dummies move the idle starver's drain) and measure with ten or more passes a
    width.
43. **Power-down at slow no longer simulates at either supply.** The pd bench's operating point
    now fails at slow with VDDA at 1.08 V as well as at 1.32 V ("Transient op failed, timestep too
    small"; CI run of commit a408502 on a clean clone, 2026-12-22), where commit 84217fc gave
    24.6 uA at 1.08 V. The pd run changed since then by the 4 pF VDDA_SW reservoir (item 37), KLU
    (item 40) and its largest time step; which of them moved the operating point was not run
    separately. The bench then also crashed while keeping the failed run for reuse;
    benches/macro.py now checks a run before it keeps it. The ramped power-up that the next issue
    gives the pd bench (review finding R17) replaces this operating point.

44. **The shrink's width dependence came from the stage's local bias RC and the shared clamp
    line (review finding R11).** Development decks of the ring and the shrink element alone
    (build/dev r12: ideal VBN 0.424 V, VBP 0.649 V and VBS 0.459 V, the levels of the macro at code
    5; an ideal 1.2 V supply; one pulse injected, 14 laps, 2 ps largest step; typical, 2026-12-22),
    one run at each of 1.0 to 6.0 ns. The shrink per pass is the slope of the lap widths; the error
    is found by integrating the measured shrink curve from 1.1 ns up to each interval plus a 0.62 ns
    stretch, then applying the correction from 2 and 4 ns. The stretch is the former's at typical:
    INJ is 4.621 ns wide for the 4 ns interval of the typical bench (CI run of commit add5ed7 on a
    clean clone, 2026-12-22). The ring as drawn (v0) gives +4.3 LSB at 0.3 ns, near the typical
    bench's +4.75: the cause lies in the ring, not in the dac, the supply or the logic.

    The table gives the loop, the shrink per pass at 1.6, 2, 3, 4 and 5 ns and the error at 0.3,
    1, 3 and 5 ns. v0 to v5 ran up to 5 ns only, so their 5 ns errors are extrapolated.

    | deck | change | loop | shrink per pass (ps) | error (LSB) |
    |---|---|---|---|---|
    | v0 | as drawn: 50 kohm, 43 fF MOS capacitor (2.2 ns) | 6.96 ns | - / 28.5 / 27.8 / 26.5 / 25.2 | +4.3 / +2.7 / -0.9 / +1.2 |
    | v1 | no local RC | 7.54 ns | - / 26.7 / 27.1 / 26.5 / 25.2 | -1.0 / -0.7 / +0.2 / +0.7 |
    | v2 | capacitor 4x (8.6 ns) | 7.36 ns | - / 26.9 / 27.4 / 27.1 / 25.6 | -1.4 / -0.4 / +0.1 / -0.7 |
    | v3 | capacitor 10x, 5 kohm (2.2 ns) | 7.46 ns | - / 27.2 / 27.5 / 26.9 / 25.1 | -0.4 / -0.2 / 0.0 / +2.4 |
    | v4 | 150 fF MIM capacitor, 16.7 kohm (2.5 ns) | 7.32 ns | - / 27.9 / 27.8 / 27.2 / 25.2 | +1.0 / +0.8 / -0.3 / +0.5 |
    | v5 | 43 fF MIM capacitor (2.2 ns) | 6.93 ns | - / 28.7 / 27.9 / 26.5 / 25.0 | +5.0 / +3.1 / -1.0 / +2.5 |
    | v3c | v3, odd stages' clamp gates off the shared line | 7.46 ns | 25.9 / 26.9 / 26.8 / 26.5 / 26.3 | +0.8 / +0.4 / -0.2 / +0.4 |
    | v2c | v2, as v3c | 7.36 ns | 25.5 / 26.6 / 26.8 / 26.6 / 26.5 | -0.4 / +0.1 / -0.1 / +0.1 |
    | v10 | a buffer on each clamp gate, capacitor 2x (4.3 ns) | 7.19 ns | 26.2 / 27.2 / 26.9 / 26.4 / 25.9 | +0.8 / +0.9 / -0.4 / +0.8 |
    | v11 | a buffer on each clamp gate, 200 kohm (8.6 ns) | 6.99 ns | 25.7 / 26.7 / 26.6 / 26.3 / 26.1 | -0.8 / +0.4 / -0.2 / -0.1 |

    Two causes. First, the local RC: each edge kicks its starvers' local node, part of the kick's
    charge leaves through the resistor while it lasts, and the node is left a few mV off, to
    recover with the RC. The stage's other edge meets that residue W or T - W later, so the shrink
    follows the width. A linear MIM capacitor of the same value (v5) changes nothing; a larger
    capacitor (v2, v3) or a longer time constant (v11) shrinks the residue or spreads it over
    many laps. Second, the odd stages' clamps share one clear line driven by a small inverter
    inside the ring: their gate-drain capacitance couples every odd stage's s node to the others,
    and the shrink per pass jumps by 1 to 2 ps wherever edges cross s nodes at once (v1 to v4: steps
    of 25.5 to 27.9 ps within one 0.3 ns run). The same run at 0.5 ps and a tenth of the relative
    tolerance gave the same jumps, so they are the circuit's; with the clamp gates off the line
    (v3c) the steps stay within 0.2 ps.

    The larger capacitors are ruled out by the wake: with v2's capacitors and the clamp buffers in
    the macro's deck (build/dev r12 mk2.py: the dac, power switches and pass buffer, code 5, the
    pulse 195 ns after EN as in the wake bench) the shrink fell from 57 to 34 ps a pass over the
    first 14 laps, as the bias lines' extra 2 pF settled. The fix found is v11: in each
    ring_stage a buffer of two minimum inverters (PMOS 0.3 um, NMOS 0.15 um, L 0.13 um) between
    CLAMP_HIGH and XKP's gate and another between CLAMP_LOW and XKN's gate, and XRN and XRP at
    200 kohm (rhigh, w 0.5 um, l 72 um); the capacitors, and so the lines' load at wake, stay as
    they are, and the loop stays at 7 ns. It is not yet in cells/ring.spice: see below.
    Below 1.6 ns the shrink still falls (23 to 26 ps from 1.1 to 1.5 ns) before it rises where the
    pulse dies near 0.9 ns; the 0.3 ns conversion starts near 1.0 ns, in that region, and the
    errors above include it.

    In the whole macro with v11 (the typical bench's six conversions at code 5, run from build/dev
    pretypical on the bench's own decks, typical, 2026-12-22) the counts
    are 8, 35, 72, 108, 145 and 174 at 0.3, 1, 2, 3, 4 and 4.8 ns, loop 7.06 ns: after the
    correction (a = 27.40 ps) the errors are -1.95, -0.5, 0, -0.5, 0 and -0.2 LSB, against +4.75,
    +2.5, 0, -1.5, 0 and 0 before. The 0.3 ns conversion now reads two passes short: its pulse
    starts near 1.0 ns, where the shrink already rises toward the pulse's death, which the
    development decks put lower, near 0.9 ns. Not yet run: a longer stretch in the former (0.3 ns
    plus T0 further above W_lin; the loop then needs the same amount more, since the 5 ns pulse's
    gap must stay above W_lin too).

    Why v11 is not adopted yet. With v11 the trim search at typical (make trim CORNER=typical,
    2026-12-22) took code 16 as overflow, 8 at 21.74 ps, 4 at 29.41 ps and 6 at 25.32 ps (N = 156,
    N' = 77); it was stopped during its last trial, code 7, for lack of session time, so no record
    was written. The wake bench's conversions at code 5 with v11 (build/dev prewake, typical,
    2026-12-22) read 71 at 195 ns after EN against 72 long after: first_code_diff 1, the most row
    wake allows, where the ring as drawn reads 0. Adopting v11 needs the trim finished, the wake
    margin looked at, and the typical bench and CI run again. The noise estimate with v11's
    stage (make noise, 2026-12-22) is 15.6 LSB at 1x (11.3 white, 10.9 starvers' 1/f) against the
    14.4 LSB of the table above: the larger resistor puts more noise on the starver's gate below
    the RC's corner, now about 18 MHz. The ring in cells/ring.spice, its trim record (code 5) and
    every figure in README.md are still those of the ring before v11.

    Read pass by pass, the committed ring's 4 ns conversion in that CI run (the typical bench's
    t4ns: PASS widths at the pass buffer, 10 ps largest step) makes 142 PASS pulses, the count it
    reads, from 4.71 ns down to 0.78 ns. It loses 21 to 30 ps a pass above 3.5 ns, 26 to 34 ps
    from 3.1 down to 1.8 ns, 21 to 30 ps from 1.4 to 1.0 ns, then 36 and 66 ps as it dies: the
    shape of item 42, with pass-to-pass scatter of a few ps from the 10 ps step and the clamp
    line's jumps.

45. **Trim sequencer and ctrl repairs (logic, review findings R15, R16, R21, R22).** The
    sequencer (rtl/gurtick_trim.sv) and the repairs were built against the logic bench
    (`python3 benches/logic/run.py`, 2026-12-23: 0 failures, 0 unknown outputs, 7 gated edges a
    conversion, RTL and gate level; 29 mutants in tests/test_logic.py all caught). Failures met:
    - OpenSTA rejected `-from` on a flop with no clock (STA-1554, 408 lines in the flow's log) and
      rejects `-datapath_only` (STA-0563). Fix: `-through` and `-to`, clocked input delays on the
      asynchronous ports, and each pin list checked by count so that an empty match fails.
    - The last trim's TRIM_OK ended the next trim before any pulse. Fix: a trim starts only once
      both flags are low.
    - With TRIM dropped during a run, TSEL fell before DONE; and TSEL could move on the edge of a
      LOAD. Fix: the abort waits until no conversion is in hand, and TSEL moves only with LOAD low.
      The mutants showed that the bench had missed the second case; it has cases for both now.
    - The gate-level LOAD went from X to 0 at time 0, which the bench's dac model took as a LOAD.
      Fix: the model ignores LOAD while RST_N is low.
    - OVF in a search step first ended the trim with TRIM_ERR. A trim of a wide range meets it in
      its first trials (at code 16 the trim of item 41 overflowed at 309), so the sequencer now
      takes OVF in a search step as a too small and drops that bit; ERR anywhere, OVF in the check,
      N' >= N and D outside 72 to 90 still end the trim with TRIM_ERR. Cases "trim with OVF in a
      search step", "... in the check" and "... in the check and D 80".
    - The synchronisers' second-stage clears cannot be caught by the bench: with a re-arm of two
      cycles both stages are refilled before the ctrl reads them.
    The flow (`python3 benches/flow/run.py`, 2026-12-23): 0 route violations, setup and hold slack
    0.2548 and 0.2428 ns at slow, 1.4828 and 0.0616 ns at fast, no STA-1554, 12 unconstrained
    endpoints, all listed with their reason in benches/flow/run.py. The ctrl's energy in a conversion
    rose from 10.35 to 12.37 pJ (benches/ctrl_energy.sp, typical, a plain ngspice run); the ctrl
    grew from 201 to 427 cells, 180 of them the sequencer.

46. **Driven bias lines and the steered trim element (review findings R17, R25, R35, R36).** Three
    rounds on cells/dac.spice and one on cells/shrink.spice (development decks in build/dev bias,
    bias2 and bias3, typical unless named, 2026-12-23). The lines are driven by one-stage OTAs
    from replica diodes; the element's two edges are starved by VBSN and VBSP, whose currents the
    code steers between them from binary groups of 0.15 um fingers, so the two legs sum to a fixed
    current. Bench figures are in README.md, section Results. Failures met:
    - The trailing edge of the element was set by charge sharing, not current: 2 um long starvers
      dumped their drain charge on x at the switch's turn-on (97 to 103 ps whatever the current).
      Fix: 1 um starvers, then 168 to 109 ps for 2 to 8 uA.
    - Code groups drawn as single devices of 2^i x 0.15 um rose 1.7 ps at the 15 to 16 carry (the
      narrow unit and the wide groups differ by the narrow-width effect). Fix: every group made of
      0.15 um fingers.
    - a's offset follows the element's output inverter's trip point (x ramps over about 100 ps): a
      1 um pull-up gave +33 to -56 ps, 0.45 um gives +69 to -16 ps. The offset therefore carries that
      inverter's mismatch and supply dependence too.
    - A narrow replica does not copy a wide starver: at the same current per um a narrow PMOS
      replica sat 68 mV off the 16 um starver (NMOS 30 mV). Fix: replica W and L from DC sweeps
      against the starver at three corners.
    - The line load is resistive at high frequency (twelve 50 kohm local resistors): 34 degrees
      on the boosted VBP loop. Fix: 0.5 and 1 pF on the lines, now 81.6 degrees at the
      least (bias_stability bench in the CI run of commit c22bd82, 2026-12-23).
    - Settling at the first hit (195 ns after EN), three recorded attempts. Round 1, 5T OTAs whose
      tail current is boosted while CLR is high: VBP -5.2, VBN 1.0 mV on a lumped load; on the
      ring's real load (gates behind 50 kohm) -64 and -9.6 mV, because the boosted and idle
      offsets differ (20 to 27 dB of loop gain) and the release kicks the P replica by 50 to 80 mV.
      Round 2, a two-stage Miller OTA with a current-scaled boost: offsets agreed within 0.7 mV,
      but the first stage's output moves 240 mV at the release and the line overshot by 100 mV.
      Round 3 (kept), wake helpers of 32 copies of each idle amplifier at the same current per
      finger, reaching the line and the sense input through gates, a 20 ns pre-charge window and a
      boost timer from PD falling (boost ends 269 to 366 ns after EN), CLR no longer used inside the
      dac: VBN 0.58 / 1.13 / 0.95 mV and VBP 2.63 / 1.09 / 1.17 mV at typical / slow / fast
      (`signoff sim signoff/gurtick.toml bias_settling --corner C`, 2026-12-23). Still missed at
      four of twelve, and over 20 mismatch samples at typical the error reaches 8.6 mV (VBN) and
      10.5 mV (VBP), because the helper's input pair has its own offset and the line moves to the
      idle amplifier's value at the release. What would close it: one input pair shared by both
      states with only mirror and tail slices added for the boost, a self-ending pre-charge, and a
      bypass of the ring's 50 kohm local resistors during the wake (VBP's residual sits in the
      gates, tau 25 to 45 ns). The first conversion after a wake sees the release (up to 3 mV,
      decaying with about 250 ns).
    - A boost on CLR fired at every re-arm, since the ctrl raises CLR at each START, trim step and
      flush. Fix: the dac's own timer from PD falling.
    - Helper tails mirrored from nref loaded it with about 250 um2 and left it 118 mV short at 100 ns.
      Fix: resistor-biased tails. Floating helper nodes stopped the slow operating point. Fix:
      eleven minimum keepers.
    The dac has 206 PSP devices (161 after round 2, 183 after round 1); the element 6.

47. **The ring stage at its planned size (review findings R11, R12, R23, R24, R29, R30, R34, R37).**
    Three rounds on cells/ring.spice (development decks in build/dev ring, ring2 and ring3; the
    project's bench benches/ring_loop.sp: ring and shrink element on bench replica bias, a 1.5 ns and
    a 4 ns pulse, passes 2 to 7; typical, 2026-12-23). The stage: starvers at the rails behind a
    50 kohm local gate resistor each (no local capacitor), switches next to the starved node s, a
    trip inverter of 2.8 um2 (subcircuit ring_trip), one output inverter, tail devices that finish s
    after the trip and idle holds, driven by the previous stage's trip output, that keep each
    starver drain at its rail until its own edge starts. Figures of the three rounds:

    | round | starvers N / P | loop sigma, 20 samples | hot crossing | energy, 5 ns conversion | width slope |
    |---|---|---|---|---|---|
    | 1 | 7u/4u 70 uA / 16u/3u 50 uA | 21.5 ps | 227 mV | 478 pJ | -5 % to +3 % |
    | 2 | 3.8u/4u 38 uA / 6u/3u 19 uA | 20.4 ps | 171 mV | 275 pJ | -1.4 ps a ns (ideal bias) |
    | 3 | 4.2u/4u / 5.6u/3u (dac replicas) | 21.5 ps | 186 mV | 276 pJ | about half of round 2's |

    Rows ring_loop_sigma (at most 12 ps) and ring_crossing_hot (at most 50 mV) stay unmet after
    these three attempts. Failures met, with their cause and fix:
    - A node made only of trip gates fell fast near the rails and kicked t to -0.35 V; the stage
      switched with s at 0.2 V. Fix: trip devices at L 0.5 to 1.2 um.
    - Rise and fall out of balance at equal current density (N fall 0.8 to 1.0 ns, P rise 0.3 to
      0.5 ns): the pulse died in its first pass. Fix: the N starver run at twice the P current and
      V_M near 0.6 V.
    - A large starver's channel charge moves onto s at every edge start (s jumps 0.2 to 0.43 V of
      its 0.6 V swing). It is the same at every edge once the drain has settled; with a fixed L and
      current density its share is fixed.
    - History through the starver drain: the tail's turn-off kick left sp 7 mV off, and a P edge
      1.5 ns later was 17 ps faster than one 5 ns later. Fix: the idle holds.
    - Starver gate kicks on a shared line raised VBN by 15 mV an edge and grew the pulse by 88 ps a
      pass. Fix: the 50 kohm local resistor, so each gate sees its own edge's kick once a pass.
    - The other edge's switch and tail turn-off lift the idle starver's drain by 15 and 11 mV; the
      triode channel couples this onto the local gate, and the charge that leaks through the
      50 kohm before the next edge depends on the gap: a slope of -3.0 ps over ten stages from 2 to
      5 ns. Stiffer holds (P hold 0.5 to 1.5 um) halve it; 5 and 3 um holds remove it at an energy
      the ring cannot pay. A larger local capacitor shortened the loop (the held gate stores the
      channel charge) and an RC near the width scale made the slope five times worse.
    - A 0.75 um switch dropped 0.27 V at 50 uA and put the starver in triode near V_M; its
      threshold then set the ramp (0.65 ps per mV, loop sigma 31 to 38 ps). Fix: 2 and 3.2 um
      switches (0.33 ps per mV).
    - Three small inverters after the trip each added 0.3 ps per mV of their threshold. Fix: one
      output inverter (NMOS at L 0.26 um), the tail buffer outside the width path.
    - Cascoded trip drains slowed the trip (crossing 112 to 144 mV); trip devices enabled per edge
      kicked t to -0.37 V. Both dropped. The crossing follows sqrt(2 C_t (VDD/2) S / gm) at the
      trip point; 50 mV needs about six times the trip inverter's gm over its load, about 90 pJ more
      a conversion.
    Sigma split (round 2, 9 seeds each, other devices without mismatch): switches 15.9 ps, output
    inverter 13.4 ps, trip inverter 8.3 ps, shrink element 6.4 ps, starvers 3.7 ps. Each gate in the
    width path adds about 2 sigma_Vt / slope; the L 0.13 um gates cost 2 to 4 ps a stage each at
    4 to 12 V/ns. The starvers' share is far below the plan's estimate and the trip point is not the
    main term: the next round needs the small gates out of the width path, or larger, within the
    energy.
    The shrink against width through the shrink-curve bench with the real dac at code 16
    (`SHRINK_CODES=16 signoff sim signoff/gurtick.toml shrink_curve --corner typical`, 2026-12-23),
    before and after round 3: 45.3 / 41.8 / 44.3 / 42.2 / 44.4 / 42.4 / 44.8 / 42.6 ps and 42.1 /
    37.0 / 39.4 / 38.4 / 40.9 / 39.5 / 42.4 / 39.2 ps at 1.8 to 5.74 ns; pulses of 1.3 ns and less die.
    Three effects are left: the first passes after an injection lose 10 to 27 ps more than the
    settled value for 4 to 5 passes (the dac's lines recovering from the ring's start, not
    verified), consecutive slots alternate by about 2.5 ps (a memory between slots: the bench's
    quiet time, 10 ns, was near the local RC's 8 ns, and is now 30 ns), and the narrow end loses
    over 2 % more below about 1.5 ns at that code. The ring has 201 PSP devices.

48. **Simulation cost and the largest step (review findings R27, R31).** Each macro run ends with
    `rusage all`, and benches/macro.py turns its transient analysis time into CPU seconds a ns of
    simulated time (`cpu_s_per_ns_*` in the typical bench). The typical bench's conversions at code 20, run one by
    one on its decks (development runs, build/dev/me/runs, 2026-12-23), cost 0.85 s a ns at 0.3 ns
    (236 ns simulated, mostly the wake), 0.98 at 1 ns, 1.13 at 3 ns and 1.19 at 4.9 ns, against the
    plan's 0.5. The 4.9 ns run: 1.458 us in 1737 s of transient analysis, of which 1581 s is device
    evaluation (91 %); 153108 time points (105 a ns) and 3.19 Newton iterations a point, 3.56 ms an
    iteration.
    The largest step was checked on the ring and shrink element alone (the ring_loop deck of
    benches/ring_loop.sp at typical and 1.08 V with its `.tran` changed, build/dev/me/tmax3,
    2026-12-23): passes 2 to 7 of a 1.5 ns and a 4 ns pulse lose 43.48 / 21.76 ps a pass at 5 ps,
    43.34 / 21.72 ps at 10 ps (the loop 7.912 and 7.916 ns), within 0.14 ps a pass. At 20 ps the
    stage of item 47 round 2 (build/dev/me/tmax, 1.2 V) moved them by 2.6 and 2.3 ps a pass. The
    macro's largest step therefore stays at 10 ps, and the remaining cost is in the devices: about
    655 PSP devices of which the dac's 206 and the former's and pass buffer's idle ones still cost
    an evaluation at every step. Merging the dac's binary groups into one device a group in the
    schematic (the unit array kept for the layout) has not been done.
    That check covers the step at trtol 7 on the ring and shrink element alone. The macro's decks
    carry `.option xtrtol=7` (tools/synth/cosim_wrap.py); with trtol 1 in its place their counts
    move by a few. No project bench runs the macro at trtol 1, so the tolerance's share of the
    macro's error is not measured.

49. **The narrowest width that shrinks linearly (W_lin) is far above 0.3 ns + T0.** The
    shrink-curve bench at codes 19 and 20 (`SHRINK_CODES=19,20 signoff sim signoff/gurtick.toml
    shrink_curve --corner typical`, 2026-12-23): the 0.95 ns pulse, the 0.3 ns interval's, dies in
    its first pass; a 1.3 ns pulse loses 58, 63, 76, 112 and 492 ps at code 20 and dies after six
    passes; from 1.8 ns the loss falls to 26.6 ps by the sixth pass and rises again to 31.3 ps as
    the pulse nears 1.5 ns. At code 20 the wider slots, from 2.4 to 5.74 ns, lose 44.7 to 61.2 ps in
    the first pass and settle over about six passes (about 45 ns) to 22 to 27 ps; the excess of the
    first six passes grows with the width by about 11.5 ps a ns, which the two-point correction
    takes as gain. Consecutive slots alternate: the 1.8, 3, 4.2 and 5.3 ns slots settle 2 to 3 ps
    higher than the 2.4, 3.6, 4.8 and 5.74 ns slots, with the 30 ns quiet time between slots, so
    the memory is longer than the local RC's 8 ns; not traced yet. The bench's row reads 100 %
    (deviation_pct counts a pulse that dies as 100 %), and its W_lin reads 5.74 ns, since the 5.3 ns
    slot already loses 11 % more than a.
    In the ring-alone deck of benches/ring_loop.sp at 1.2 V (build/dev/me/wlin, 2026-12-23), a
    1.68 ns pulse loses 33, 28, 25, 24, 25, 25, 28 and 28 ps a pass down to 1.46 ns, and a 4.18 ns
    pulse 48, 34, 24, 20, 17, 17, 18 and 17 ps down to 3.98 ns. At stage 6 the nodes s, sn and sp
    are within 2 mV of each other at the start of each edge for both widths, so the extra loss of
    the narrow pulse is not a node left unsettled by the previous edge; its cause is not found. The
    local gates drift over the first passes of every injection (VBN's local gate 691 to 682 mV at
    the N edges and VBP's 353 to 365 mV at the P edges over nine passes), the 50 kohm local RC
    reaching its periodic state; this coincides with the excess loss of the first passes (item 47),
    which item 47 had put on the dac's lines without a check. The plan's rules need
    0.3 ns + T0 >= W_lin + 2a and a loop of at least 5 ns + T0 + W_lin: with W_lin near 1.6 ns, a
    T0 of about 1.35 ns and a loop of about 8 ns, against 0.64 and 7.3 ns now. Either the stage's
    W_lin comes down or the former's stretch and the loop go up; both are open.
    A train of 1.2 to 4 ns pulses, ten passes each, through the ring and shrink element on ideal
    bias at 1.2 V (build/dev/me/wlin2, 2026-12-23; one change a run) finds the idle P hold XHP:

    | change | loss a pass, 1.4 / 1.7 / 2.2 / 4 ns (settled) | 1.2 ns pulse | energy a pass |
    |---|---|---|---|
    | none (XHP 1.5 um, XHN 0.2 um) | 33 to 51 / 22.2 / 17.5 / 16.8 ps | dies in 3 passes | 1.380 pJ |
    | tail buffer 3x | 33 to 49 / 23.0 / 18.1 / 17.8 ps | dies in 3 passes | not read |
    | XHN 0.6 um | 26 to 35 / 16.1 / 12.0 / 11.7 ps | dies in 3 passes | 1.390 pJ |
    | XHP 3 um, XHN 0.4 um | 12.4 to 14.7 / 9.0 / 6.3 / 6.8 ps | dies in 5 passes | 1.414 pJ |
    | XHP 4.5 um | -1.2 / 0.4 / -1.0 / -0.5 ps | lives, 5.4 to 9.1 ps | 1.439 pJ |
    | XHP 4.5 um, XHN 0.6 um | -7.1 / -5.3 / -6.5 / -5.7 ps | lives, -5.5 ps | 1.448 pJ |
    | no local resistors | pulses grow and die (shared line kicks) | | |

    With XHP at 4.5 um the loss is flat within about 2 ps from 1.4 to 4 ns and W_lin falls to about
    1.3 ns, for 4 % more energy a pass; the ring's own a moves by about -17 ps, which the trim
    element's span takes (about six codes lower). The N hold moves the offset but not the width
    dependence, so the "5 and 3 um holds" of item 47 cost more than W_lin needs. The ring_loop
    bench on that change (a copy of the tree with XHP at 4.5 um, `signoff sim signoff/gurtick.toml
    ring_loop --corner typical,fast`, 2026-12-23): sigma 20.0 ps at typical and 22.1 ps at fast
    over 20 samples (21.5 ps before), the 1.5 and 4 ns pulses within 1.6 ps a pass of each other at
    1.08 V (43.3 against 21.7 ps before), the loop 8.15 ns at 1.08 V (7.92 before), and the crossing
    218 mV at fast and 245 mV at typical, 1.08 V (186 and 210 before), as XHP's gate loads the
    previous stage's trip output. The noise tool on the copy (`python3 tools/ring_noise.py --corner
    typical`, 2026-12-23) gives 4.97 LSB (4.95 before). The shrink-curve bench on the copy at code
    14 (`SHRINK_CODES=14`, 2026-12-23): the 1.3 ns pulse lives eleven passes, losing 27.5 to 30 ps
    a pass down to 1.2 ns before it rises, so W_lin with the dac is near 1.25 ns; a is 23.0 ps and
    the loop 7.44 ns; the settled loss now rises with width, 18 ps at 1.8 ns to 22 ps at 4.8 ns, and
    drifts up by 2 to 4 ps over the later passes of each slot. Not run on it: a trim. Even at 1.3 ns, 0.3 ns + T0 >= W_lin + 2a still asks T0 near 1.05 ns.

50. **The trimmed LSB leaves 20 to 30 ps at both temperature ends (row lsb_trimmed).** At the
    trimmed code the LSB falls below 20 ps at -40 C and rises above 30 ps at 105 C. Cause: a is the
    small difference between the loop's leading- and trailing-edge delays, each set by a starved
    current mirrored from the constant IREF; the two delays have different temperature
    coefficients, nothing in the dac or the trim element tracks that difference, and the code is
    found once at 27 C. This was found in loop decks of the macro's own instances outside the
    project's benches, which are not in the repository; the project's lsb bench stops itself in CI
    and has not been run at the temperature extremes, so no project run gives the row's figure.
    Fix: open; the trim element's or the dac's currents must track the difference over
    temperature, or the code must follow the temperature.

51. **The 4.9 ns conversion error holds only for a hit during the wake (rows function_typical,
    error_5ns).** The typical bench times every conversion to CLK edge 43, 193 ns after EN, while
    the dac's wake helpers are still on (the first 270 to 370 ns). Its +0.45 LSB at 4.9 ns is for
    that timing; a conversion after the wake misses 1.5 LSB at 4.9 ns. Cause: the loss a pass falls
    for wide pulses, so the line through the 2 and 4 ns counts overshoots at 4.9 ns. A small shift
    of the 4 ns count during the wake hides it: one count at 4 ns moves the 4.9 ns error by
    (4.9 - 2) / 2 = 1.45 LSB. This was found in decks outside the project's benches; no project
    bench times a conversion after the wake, so the bench's figure stays the only project figure.
    The shrink-curve bench at code 20 (CI run on a clean clone of commit 4370f0d, 2026-12-23)
    shows the fall in part: over passes 8 to 12 its 2.4, 3.6, 4.8 and 5.74 ns slots lose 23.7,
    23.6, 23.3 and 22.1 ps a pass, while the alternate 1.8, 3, 4.2 and 5.3 ns slots lose 29.2,
    25.9, 25.8 and 26.5 ps (the alternation of item 49). The typical bench saves PASS, which the
    pass buffer reshapes, and not the ring's output, so its waveform gives the passes and the loop
    but not the width pass by pass: the 4.9 ns conversion of that run has INJ 5.54 ns wide,
    168 PASS pulses and COUNT 168, the loop 7.26 ns between the first two passes, 7.37 ns by the
    fifth and 7.34 ns after.
    Fix: open; the shrink must stay linear up to 5 ns, and the typical bench must also time a
    conversion after the wake.

## a over supply (the stage before item 47)

Ring, shrink element, dac and pass buffer of the stage before item 47 at typical, code 16 on the trial inputs,
a 3 ns pulse injected through 50 ohm, the whole deck at the supply named (build/dev vdd decks,
2026-12-22, 5 ps largest step). The shrink per pass settles over the first ten passes after the
injection (20, 12, 12, 13, 14, 15 ... ps at 1.2 V) as the bias lines recover from the hit; it is the
same for every interval, so the two-point correction takes it as offset. Settled figures:

| VDDA | a at code 16 | against 1.2 V |
|---|---|---|
| 1.08 V | 16.0 ps | -9 % |
| 1.20 V | 17.6 ps | 0 |
| 1.32 V | 19.0 ps | +8 % |

The drift spends the whole +-9 % budget, as the plan foresaw for currents that do not track VDDA.
The supply sweep has not been run on the stage of item 47.
