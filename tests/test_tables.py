"""Known answers from the committed sizing tables, and the table loader's refusals."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "tools" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

CORNERS = ("typical", "slow", "fast")
VDD = {"typical": 1.2, "slow": 1.08, "fast": 1.32}


def gmid(polarity, corner):
    return tables.load_table(ROOT / "tables" / f"gmid_{polarity}mos_{corner}.csv", tables.GMID_COLUMNS)


def delay(corner):
    rows = tables.load_table(ROOT / "tables" / f"starved_delay_{corner}.csv", tables.DELAY_COLUMNS)
    return {(row["i_uA"], row["c_fF"]): row for row in rows}


def curve(rows, length):
    return [row for row in rows if row["L_um"] == length]


def id_at_gmid(rows, length, target):
    """ID/W where gm/ID falls through target on the strong-inversion side (linear interpolation)."""
    points = curve(rows, length)
    for low, high in zip(points, points[1:]):
        if low["gm_id_per_V"] >= target > high["gm_id_per_V"]:
            share = (low["gm_id_per_V"] - target) / (low["gm_id_per_V"] - high["gm_id_per_V"])
            return low["id_per_w_A_per_um"] + share * (high["id_per_w_A_per_um"] - low["id_per_w_A_per_um"])
    raise AssertionError(f"gm/ID never falls through {target} at L={length}")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("polarity", "np")
def test_gmid_table_covers_the_sweep(polarity, corner):
    rows = gmid(polarity, corner)
    points = round(VDD[corner] / 0.01) + 1
    for length in tables.LENGTHS_UM:
        sweep = curve(rows, length)
        assert len(sweep) == points
        assert sweep[0]["vgs_V"] == 0 and sweep[-1]["vgs_V"] == pytest.approx(VDD[corner])
        currents = [row["id_per_w_A_per_um"] for row in sweep]
        assert all(b > a for a, b in zip(currents, currents[1:])), "ID must rise with VGS"


def test_nmos_weak_inversion_gmid_typical():
    # Weak inversion of the NMOS at L = 1 um: n*kT/q of about 1.2 to 1.5 gives 26 to 32 /V.
    peak = max(row["gm_id_per_V"] for row in curve(gmid("n", "typical"), 1.0))
    assert 20 < peak < 35


def test_gmid_falls_in_strong_inversion():
    rows = curve(gmid("n", "typical"), 1.0)
    assert rows[-1]["gm_id_per_V"] < 3  # at VGS = 1.2 V
    assert rows[-1]["gm_id_per_V"] < rows[30]["gm_id_per_V"] / 5  # far below VGS = 0.3 V


def test_nmos_stronger_than_pmos_at_equal_gmid():
    # Electron against hole mobility: at gm/ID = 10 and L = 0.5 um, NMOS ID/W is 2 to 6 times the PMOS's.
    ratio = id_at_gmid(gmid("n", "typical"), 0.5, 10) / id_at_gmid(gmid("p", "typical"), 0.5, 10)
    assert 2 < ratio < 6


def test_ft_shorter_channel_is_faster():
    # At gm/ID = 10 ft scales about as 1/L^2 to 1/L: 0.13 um is well over 4x 0.5 um at typical.
    rows = gmid("n", "typical")
    def ft_at(length):
        return min(curve(rows, length), key=lambda row: abs(row["gm_id_per_V"] - 10))["ft_GHz"]
    assert ft_at(0.13) > 4 * ft_at(0.5)
    assert 1 < ft_at(0.13) < 100


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_doubles_when_current_halves(corner):
    table = delay(corner)
    for (high, low) in ((40, 20), (20, 10), (10, 5)):
        for load in (10, 20, 40):
            for edge in ("tphl_ps", "tplh_ps"):
                ratio = table[(low, load)][edge] / table[(high, load)][edge]
                assert 1.4 < ratio < 2.6, (corner, high, low, load, edge, ratio)


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_near_charge_over_current(corner):
    # At 10 uA into 40 fF the load dominates: delay about C * VDD/2 / I, within 30 %.
    table = delay(corner)
    ideal_ps = 40e-15 * VDD[corner] / 2 / 10e-6 * 1e12
    for edge in ("tphl_ps", "tplh_ps"):
        assert 0.7 < table[(10, 40)][edge] / ideal_ps < 1.3


def test_delay_table_complete():
    for corner in CORNERS:
        assert set(delay(corner)) == {(i, c) for i in tables.CURRENTS_UA for c in tables.LOADS_FF}


def test_missing_table_raises(tmp_path):
    with pytest.raises(tables.TableError):
        tables.load_table(tmp_path / "gmid_nmos_nowhere.csv")


@pytest.mark.parametrize("text", [
    "",  # empty
    "i_uA,c_fF,tphl_ps,tplh_ps\n2,5,1,1\n",  # no generator comment
    tables.HEADER + "\ni_uA,c_fF,tphl_ps,tplh_ps\n",  # no rows
    tables.HEADER + "\ni_uA,c_fF,tphl_ps,tplh_ps\n2,5,1\n",  # short row
    tables.HEADER + "\ni_uA,c_fF,tphl_ps,tplh_ps\n2,5,abc,1\n",  # not a number
    tables.HEADER + "\ni_uA,c_fF,tphl_ps,tplh_ps\n2,5,nan,1\n",  # not finite
    tables.HEADER + "\ni_uA,c_fF,tphl_ps\n2,5,1\n",  # wrong columns
])
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "starved_delay_x.csv"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.load_table(path, tables.DELAY_COLUMNS)
