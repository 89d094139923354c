# ============================================================================
# test_records.py    Power-level record from the steps bench's figures
# ============================================================================
import pytest

from tramp19 import records

NAMES = [str(level) for level in range(8)] + ["off"]


def write_post(folder, corner, powers, drop=None):
    lines = []
    for name, power in zip(NAMES, powers):
        for quantity, value in (("pout_dbm", power), ("drain_eff_pct", 2.0 * power + 1.0),
                                ("pae_pct", power + 0.5)):
            if f"{quantity}_{name}" != drop:
                lines.append(f"{quantity}_{name} = {value}")
    (folder / corner).mkdir(parents=True)
    (folder / corner / "post.log").write_text("\n".join(lines) + "\n")


def levels_record():
    return records.Record("levels", ("level", "pout_dbm", "drain_eff_pct", "pae_pct"), "test")


@pytest.mark.parametrize("powers", [
    [4.0, 6.5, 9.0, 11.5, 14.0, 16.5, 19.0, 21.5, -20.0],
    [21.5, 19.0, 16.5, 14.0, 11.5, 9.0, 6.5, 4.0, -20.0],
])
def test_levels_keep_their_order(tmp_path, powers):
    write_post(tmp_path, "tt", powers)
    record = levels_record()
    records.level_records(["tt"], tmp_path, record)
    assert [row["level"] for row in record.rows] == [0, 1, 2, 3, 4, 5, 6, 7, -1]
    assert [row["pout_dbm"] for row in record.rows] == powers
    assert [row["drain_eff_pct"] for row in record.rows] == [2.0 * power + 1.0 for power in powers]
    assert record.failures == []


def test_missing_level_fails_its_corner(tmp_path):
    write_post(tmp_path, "tt", [1.0] * 9)
    write_post(tmp_path, "ss", [1.0] * 9, drop="pout_dbm_5")
    record = levels_record()
    records.level_records(["tt", "ss", "ff"], tmp_path, record)
    assert len(record.failures) == 2
    assert "pout_dbm_5" in record.failures[0] and record.failures[0].startswith("ss")
    assert "not found" in record.failures[1] and record.failures[1].startswith("ff")


def test_garbled_post_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("pout_dbm_0 = 1.0\npout_dbm_1 = nonsense\n")
    record = levels_record()
    records.level_records(["tt"], tmp_path, record)
    assert len(record.failures) == 1 and "not a number" in record.failures[0]
