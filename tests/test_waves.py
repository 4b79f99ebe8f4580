"""Tests of the waveform reading used by the macro benches (gurtick/waves.py)."""
import pytest

from gurtick import waves


def write(tmp_path, rows):
    path = tmp_path / "w.txt"
    path.write_text("\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def ramp_file(tmp_path):
    # two vectors: a rises 0 -> 1.2 V over 0..1 ns, b falls 1.2 -> 0 V over the same time
    rows = []
    for k in range(11):
        t = k * 1e-10
        rows.append([t, 1.2 * k / 10, t, 1.2 * (1 - k / 10)])
    return write(tmp_path, rows)


def test_crossing_known_time_and_direction(tmp_path):
    w = waves.read(ramp_file(tmp_path), ["a", "b"])
    assert waves.crossings(w, "a", 0.6, rising=True) == pytest.approx([0.5e-9], abs=1e-15)
    assert waves.crossings(w, "a", 0.3, rising=True) == pytest.approx([0.25e-9], abs=1e-15)
    assert waves.crossings(w, "a", 0.6, rising=False) == []          # a swapped edge finds nothing
    assert waves.crossings(w, "b", 0.3, rising=False) == pytest.approx([0.75e-9], abs=1e-15)


def test_value_and_bits(tmp_path):
    w = waves.read(ramp_file(tmp_path), ["a", "b"])
    assert waves.value_at(w, "a", 0.25e-9) == pytest.approx(0.3)
    # at 0.95 ns a is high and b low: bit 0 = a, bit 1 = b gives 1; the other order gives 2
    assert waves.bits_at(w, ["a", "b"], 0.95e-9, 1.2) == 1
    assert waves.bits_at(w, ["b", "a"], 0.95e-9, 1.2) == 2
    with pytest.raises(waves.WaveError):
        waves.bits_at(w, ["a"], 0.5e-9, 1.2)                        # half a supply is neither 0 nor 1
    with pytest.raises(waves.WaveError):
        waves.value_at(w, "a", 2e-9)                                # outside the run


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-10 oops\n")
    with pytest.raises(waves.WaveError):
        waves.read(bad, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n")
    with pytest.raises(waves.WaveError):
        waves.read(short, ["a", "b"])
    nan = tmp_path / "nan.txt"
    nan.write_text("0 nan\n1e-10 0\n")
    with pytest.raises(waves.WaveError):
        waves.read(nan, ["a"])
    w = waves.read(ramp_file(tmp_path), ["a", "b"])
    with pytest.raises(waves.WaveError):
        w["c"]
    with pytest.raises(waves.WaveError):
        waves.first_after([1.0, 2.0], 3.0, "DONE")


def test_value_at_on_a_step_and_a_repeated_time():
    w = waves.Waves([0.0, 1e-9, 1e-9, 2e-9, 3e-9], {"a": [0.0, 0.0, 1.2, 1.2, 0.6]})
    assert waves.value_at(w, "a", 0.5e-9) == pytest.approx(0.0)
    assert waves.value_at(w, "a", 1e-9) == pytest.approx(0.0)   # the first segment that holds it
    assert waves.value_at(w, "a", 2.5e-9) == pytest.approx(0.9)
    assert waves.value_at(w, "a", 3e-9) == pytest.approx(0.6)
    assert waves.value_at(w, "a", 0.0) == pytest.approx(0.0)
