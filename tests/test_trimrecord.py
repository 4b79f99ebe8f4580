"""Tests of the trim record (gurtick/trimrecord.py): a missing, garbled or stale record fails."""
import pytest

from gurtick import trimrecord


def tree(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "cells" / "ring.spice").write_text(".subckt ring a b\n.ends\n")
    (tmp_path / "rtl" / "ctrl.sv").write_text("module ctrl; endmodule\n")
    return tmp_path


def test_round_trip_and_stale(tmp_path):
    root = tree(tmp_path)
    row = {"corner": "typical", "code": 17, "lsb_ps": "25.100", "n_4ns": 184, "n_2ns": 104,
           "digest": trimrecord.digest(root), "date": "2026-12-21"}
    trimrecord.write_row(root, row)
    trimrecord.write_row(root, dict(row, corner="slow", code=9))
    assert trimrecord.code_for(root, "typical") == 17
    assert trimrecord.code_for(root, "slow") == 9
    with pytest.raises(trimrecord.TrimRecordError, match="no code"):
        trimrecord.code_for(root, "fast")
    (root / "cells" / "ring.spice").write_text(".subckt ring a b c\n.ends\n")
    with pytest.raises(trimrecord.TrimRecordError, match="stale"):
        trimrecord.code_for(root, "typical")


def test_digest_follows_contents_and_names(tmp_path):
    root = tree(tmp_path)
    first = trimrecord.digest(root)
    (root / "cells" / "ring.spice").write_text(".subckt ring a b\n.ends \n")
    assert trimrecord.digest(root) != first
    (root / "cells" / "ring.spice").write_text(".subckt ring a b\n.ends\n")
    assert trimrecord.digest(root) == first
    (root / "cells" / "ring.spice").rename(root / "cells" / "ring2.spice")
    assert trimrecord.digest(root) != first


def test_missing_or_garbled_record_fails(tmp_path):
    root = tree(tmp_path)
    with pytest.raises(trimrecord.TrimRecordError, match="missing"):
        trimrecord.code_for(root, "typical")
    (root / "trim").mkdir()
    (root / "trim" / "codes.csv").write_text("corner,code\ntypical,3\n")
    with pytest.raises(trimrecord.TrimRecordError, match="header"):
        trimrecord.code_for(root, "typical")
    fields = ",".join(trimrecord.FIELDS)
    (root / "trim" / "codes.csv").write_text(f"{fields}\ntypical,x,1,1,1,d,today\n")
    with pytest.raises(trimrecord.TrimRecordError, match="not a number"):
        trimrecord.code_for(root, "typical")
    (root / "trim" / "codes.csv").write_text(f"{fields}\ntypical,40,1,1,1,d,today\n")
    with pytest.raises(trimrecord.TrimRecordError, match="outside"):
        trimrecord.code_for(root, "typical")
