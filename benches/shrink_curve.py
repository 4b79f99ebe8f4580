# ----------------------------------------------------------------------------------------------
# shrink_curve.py: the ring's shrink per pass against pulse width
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402
from gurtick import shrinkcurve, waves  # noqa: E402

# ---- Stimulus ---------------------------------------------------------------------------------
WIDTHS       = [0.6e-9, 0.8e-9, 0.95e-9, 1.3e-9, 1.8e-9, 2.4e-9, 3e-9, 3.6e-9, 4.2e-9, 4.8e-9, 5.3e-9, 5.74e-9]
PASSES       = 12               # passes left to circulate before the clear: 10 losses a width after the first
JOBS         = 4                # ngspice runs at once, one thread each

# ---- Figures ----------------------------------------------------------------------------------
# The linear range runs from 0.3 ns + T0 to 5 ns + T0 over every corner's T0 (0.61 to 0.74 ns, the
# former bench), and a is taken over the passes between Tref/2 + T0 and Tref + T0 (Tref = 4 ns).
LINEAR_LOW   = 0.91e-9
LINEAR_HIGH  = 5.74e-9
A_LOW        = 2.6e-9
A_HIGH       = 4.7e-9
SPREAD_FROM  = 0.8e-9           # widths in the spread figure

# The macro's wake: EN at 10 ns, CLR held until the ctrl arms at CLK edge 34, LOAD for one CLK
# cycle at edge 35, the conversion at edge 43.
T_EN         = macro.T_EN
T_ARM        = macro.edge(34)
T_LOAD       = macro.edge(35)
T_FIRST      = macro.edge(43)

# The clamps set every starved node within 0.1 ns and CLR clears the pass buffer's latch within a
# few gate delays, so 5 ns of CLR is ample. The quiet time after it lets the starvers' local gate
# RC (about 8 ns) settle before the next injection.
CLR_HIGH     = 5e-9
QUIET        = 30e-9
MARGIN       = 0.5e-9           # last pass to the clear

# Loop delay a little above the ring's (7.30 ns typical at code 16, 8.4 ns slow at 1.08 V and 7.4 ns
# fast at 1.32 V, build/dev ring runs): sets when the clear comes
LOOP_ESTIMATE = {"typical": 7.4e-9, "slow": 8.6e-9, "fast": 7.5e-9}

TSTEP        = "50p"            # print step
TMAX         = "10p"            # largest step: at 20p the shrink per pass is wrong (design notes 37)

NAMES        = ["inj", "out", "clr", "pass", "vbsn", "vbsp", "vdda_sw", "code0", "code1", "code2", "code3", "code4"]
SAVE         = ["v(inj)", "v(out)", "v(clr)", "v(pass)", "v(vbsn)", "v(vbsp)", "v(vdda_sw)",
                "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]


class BenchError(macro.BenchError):
    pass


def fail(message: str) -> None:
    print(f"shrink_curve.py: {message}", file=sys.stderr)
    sys.exit(1)


# ---- Schedule ---------------------------------------------------------------------------------

@dataclass
class Injection:
    width: float
    start: float        # INJ rise
    clear: float        # CLR rise
    release: float      # CLR fall


def schedule(loop: float) -> list[Injection]:
    """The train: each width injected once, PASSES loops, then CLR_HIGH of CLR and QUIET."""
    train, start = [], T_FIRST
    for width in WIDTHS:
        clear = start + width + PASSES * loop + MARGIN
        train.append(Injection(width, start, clear, clear + CLR_HIGH))
        start = clear + CLR_HIGH + QUIET
    return train


def loop_estimate(corner: macro.Corner) -> float:
    if corner.name not in LOOP_ESTIMATE:
        raise BenchError(f"no loop delay estimate for corner {corner.name} (have {', '.join(LOOP_ESTIMATE)})")
    return LOOP_ESTIMATE[corner.name]


# ---- Deck -------------------------------------------------------------------------------------

def deck(corner: macro.Corner, code: int, train: list[Injection]) -> str:
    vdd, vddd = corner.vdd, corner.vddd
    stop = train[-1].release + 1e-9
    lines = [f"* shrink curve at code {code}, {corner.name}",
             f".include {corner.header}", ".option klu", f".temp {corner.temp:g}",
             f".param vdd={vdd:g} vddd={vddd:g}", f".include {corner.netlist}",
             f"VA vdda 0 {vdd:g}", f"VD vddd 0 {vddd:g}",
             "* reference as in the macro benches: a mirror of a 10 uA sink on its own supply",
             f"VR vref 0 {vdd:g}",
             "IREFB rg 0 10u",
             "XMR1 rg rg vref vref sg13_lv_pmos w=4u l=2u",
             "XMR2 iref_m rg vref vref sg13_lv_pmos w=4u l=2u",
             "XCR1 rg 0 cparasitic c=20f", "XCR2 iref_m 0 cparasitic c=20f",
             "VIREFM iref_m iref 0"]

    # ---- sources in place of the ctrl and the former
    lines.append(macro.source("EN", "en", [(0.0, 0.0), (T_EN, vddd)]))
    clear = [(0.0, 0.0), (T_EN, vddd), (T_ARM, 0.0)]
    for shot in train:
        clear += [(shot.clear, vddd), (shot.release, 0.0)]
    lines.append(macro.source("CLR", "clr", clear))
    lines.append(macro.source("LOAD", "load", [(0.0, 0.0), (T_LOAD, vddd), (T_LOAD + macro.T_CLK, 0.0)]))
    lines.append(macro.source("TSEL", "tsel", [(0.0, 0.0)]))
    for bit in range(5):
        lines.append(macro.source(f"T{bit}", f"trial{bit}", [(0.0, 0.0)]))
        lines.append(macro.source(f"C{bit}", f"code_in{bit}", [(0.0, vddd if code >> bit & 1 else 0.0)]))
    inject, fired = [(0.0, 0.0)], [(0.0, 0.0)]
    for shot in train:
        inject += [(shot.start, vdd), (shot.start + shot.width, 0.0)]
        fired += [(shot.start, vdd), (shot.clear, 0.0)]
    lines.append(macro.source("INJ", "inj", inject))
    lines.append(macro.source("FIRED", "fired", fired))

    # ---- blocks as wired in cells/gurtick.spice
    lines += ["XPD  en vdda vddd vdda_sw vddd_sw pd rst_n 0 pdsw",
              "XDAC iref pd clr tsel code_in0 code_in1 code_in2 code_in3 code_in4 trial0 trial1 trial2 trial3 trial4",
              "+    load code0 code1 code2 code3 code4 vbn vbn vbp vbp vbsn vbsp vdda vdda_sw 0 dac",
              "XRG  inj fb out clr vbn vbp vdda_sw 0 ring",
              "XSH  out fb vbsn vbsp vdda_sw 0 shrink",
              "XPB  out pass fired clr pd vbn vdda_sw 0 done_raw passbuf"]

    # ---- wire loads of cells/gurtick.spice, pin loads of benches/macro.py
    lines += ["XW1 inj      0 cparasitic c=2f",
              "XW2 out      0 cparasitic c=3f",
              "XW3 pass     0 cparasitic c=5f",
              "XW5 clr      0 cparasitic c=10f",
              "XW6 fired    0 cparasitic c=5f",
              "XW7 pd       0 cparasitic c=10f",
              "XW8 vbsn     0 cparasitic c=3f",
              "XW10 vbsp    0 cparasitic c=3f",
              "XW9 done_raw 0 cparasitic c=5f"]
    lines += [f"XLcode{bit} code{bit} 0 cparasitic c=5f" for bit in range(5)]

    lines += [".control", "set num_threads=1", "save " + " ".join(SAVE),
              f"tran {TSTEP} {stop:.6e} 0 {TMAX}", f"wrdata waves.txt {' '.join(SAVE)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- Runs -------------------------------------------------------------------------------------
def run_code(corner: macro.Corner, code: int, train: list[Injection]) -> tuple[waves.Waves, float]:
    folder = corner.folder / f"code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(corner, code, train))
    returncode, cpu = macro.simulate(folder, f"code{code}")
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation interrupted" in line.lower() or "without convergence" in line.lower()]
    if returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {folder}: {bad[:2] or 'exit ' + str(returncode)}")
    wave = waves.read(folder / "waves.txt", NAMES)
    stop = train[-1].release + 1e-9
    if wave.time[-1] < stop - 1e-12:
        raise BenchError(f"code{code}: the run ended at {wave.time[-1] * 1e9:.2f} ns, before its stop time {stop * 1e9:.2f} ns")
    return wave, cpu


# ---- Figures ----------------------------------------------------------------------------------

@dataclass
class CodeResult:
    code: int
    slots: list[shrinkcurve.SlotResult]
    loop: float
    spread: float
    why_no_spread: str = ""
    lsb: float = math.nan
    deviation: float = math.nan
    worst: str = ""
    linear_from: float = math.nan


def analyse(corner: macro.Corner, code: int, train: list[Injection], wave: waves.Waves) -> CodeResult:
    kept = waves.bits_at(wave, [f"code{bit}" for bit in range(5)], train[0].start, corner.vdd)
    if kept != code:
        raise BenchError(f"code{code}: the dac's latches read {kept} at the first injection, not the code written")
    labels = [shrinkcurve.width_label(shot.width) for shot in train]
    found = shrinkcurve.slots(wave, "inj", "clr", corner.vdd / 2, corner.vddd / 2, labels)
    for shot, slot in zip(train, found):
        falls = waves.crossings(wave, "inj", corner.vdd / 2, False, after=slot.start)
        if not falls or abs(falls[0] - slot.start - shot.width) > 20e-12:
            raise BenchError(f"code{code}: INJ of {slot.label} ns is not {shot.width * 1e9:g} ns wide")
    results = []
    for slot in found:
        try:
            results.append(shrinkcurve.measure_slot(wave, "out", corner.vdd / 2, slot))
        except shrinkcurve.ShrinkError as error:
            raise BenchError(f"code{code}, width {error}") from None
    if results[-1].died:
        raise BenchError(f"code{code}: the widest pulse ({results[-1].label} ns) died after {len(results[-1].widths)} passes")
    live = [result for result in results if not result.died]
    steps = sum(len(result.rises) - 1 for result in live)
    loop = sum(result.loop * (len(result.rises) - 1) for result in live) / steps
    try:
        lsb = shrinkcurve.lsb_between(results, A_LOW, A_HIGH)
        injected = [shot.width for shot in train]
        deviation, worst = shrinkcurve.deviation_pct(results, lsb, injected, LINEAR_LOW, LINEAR_HIGH)
        linear = shrinkcurve.linear_from(results, lsb, injected)
    except shrinkcurve.ShrinkError as error:
        raise BenchError(f"code{code}: {error}") from None
    result = CodeResult(code, results, loop, math.nan, "", lsb, deviation, worst, linear)
    spread_range = [slot for slot, shot in zip(results, train) if shot.width >= SPREAD_FROM - 1e-15]
    dead = [slot.label for slot in spread_range if slot.died]
    if dead:
        result.why_no_spread = f"the pulse of {', '.join(dead)} ns died"
        return result
    try:
        result.spread = shrinkcurve.spread_pct([slot.shrink for slot in spread_range])
    except shrinkcurve.ShrinkError as error:
        result.why_no_spread = str(error)
    return result


def write_passes(folder: Path, result: CodeResult) -> None:
    rows = ["width_label,pass,rise_ns,width_ps"]
    for slot in result.slots:
        rows += [f"{slot.label},{k + 1},{rise * 1e9:.4f},{width * 1e12:.2f}"
                 for k, (rise, width) in enumerate(zip(slot.rises, slot.widths))]
    (folder / "passes.csv").write_text("\n".join(rows) + "\n")


def report(result: CodeResult) -> None:
    code = result.code
    for slot in result.slots:
        print(f"shrink_c{code}_w{slot.label}_ps = {slot.shrink * 1e12:.2f}")
        print(f"pass_width_c{code}_w{slot.label}_ns = {slot.width * 1e9:.4f}")
        print(f"passes_c{code}_w{slot.label} = {len(slot.widths)}")
        if slot.died:
            widths = ", ".join(f"{width * 1e12:.0f}" for width in slot.widths)
            print(f"shrink_curve.py: code {code}, {slot.label} ns: the pulse died after {len(slot.widths)} passes"
                  f" ({widths or 'none'} ps): no shrink figure", file=sys.stderr)
    print(f"loop_delay_c{code}_ns = {result.loop * 1e9:.4f}")
    print(f"lsb_c{code}_ps = {result.lsb * 1e12:.3f}")
    print(f"deviation_c{code}_pct = {result.deviation:.2f}")
    print(f"shrink_curve.py: code {code}: the worst width is {result.worst} ns", file=sys.stderr)
    if math.isnan(result.linear_from):
        print(f"shrink_curve.py: code {code}: even the widest pulse loses over 2 % more than a: no W_lin", file=sys.stderr)
    else:
        print(f"w_lin_c{code}_ns = {result.linear_from * 1e9:.3f}")
    if math.isnan(result.spread):
        print(f"shrink_curve.py: code {code}: no spread: {result.why_no_spread}", file=sys.stderr)
    else:
        print(f"shrink_spread_c{code}_pct = {result.spread:.2f}")


def codes_to_run(corner: macro.Corner) -> tuple[list[int], int | None]:
    """SHRINK_CODES, commas between codes, 'trim' for the code recorded for the corner (the
    default); the trimmed code, or None when it is not asked for."""
    asked = os.environ.get("SHRINK_CODES", "trim").split(",")
    codes, trimmed = [], None
    for word in asked:
        word = word.strip()
        if word == "trim":
            trimmed = macro.record_code(corner)
            code = trimmed
        elif word.isdigit() and 0 <= int(word) <= 31:
            code = int(word)
        else:
            raise BenchError(f"SHRINK_CODES: {word!r} is neither a code 0 to 31 nor 'trim'")
        if code not in codes:
            codes.append(code)
    return codes, trimmed


def main() -> None:
    try:
        corner = macro.Corner.from_environment()
        codes, trimmed = codes_to_run(corner)
        train = schedule(loop_estimate(corner))
        with ThreadPoolExecutor(JOBS) as pool:
            futures = {pool.submit(run_code, corner, code, train): code for code in codes}
            runs = {}
            try:
                for future in as_completed(futures):
                    runs[futures[future]] = future.result()
            except BaseException:
                macro.stop_runs("code")
                raise
        for code in codes:
            print(f"shrink_curve.py: code {code}: {runs[code][1]:.0f} s of CPU", file=sys.stderr)
        results = {code: analyse(corner, code, train, runs[code][0]) for code in codes}
        for code in codes:
            write_passes(corner.folder / f"code{code}", results[code])
            report(results[code])
        if trimmed is not None:
            result = results[trimmed]
            print(f"lsb_ps = {result.lsb * 1e12:.3f}")
            print(f"loop_delay_ns = {result.loop * 1e9:.4f}")
            print(f"deviation_pct = {result.deviation:.2f}")
    except (macro.BenchError, waves.WaveError) as error:
        fail(str(error))


if __name__ == "__main__":
    main()
