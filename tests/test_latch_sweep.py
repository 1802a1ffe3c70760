import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sweeps"))
from latch_sweep import LATCHES, read_rows, table  # noqa: E402


def write_logs(folder, power_at, gain_at=lambda latch: 10 + latch, skip=None):
    for corner in ("typ", "slow", "fast"):
        rows = [f"latch_ns {latch:g} wrong_decisions=0 preamp_min_mv=7 preamp_gain_mv={gain_at(latch):g}"
                for latch in LATCHES if (corner, latch) != skip]
        (folder / f"gain_{corner}.txt").write_text("\n".join(["noise line", *rows, "worst_gain_mv = 1"]))
    rows = [f"latch_ns {latch:g} power_mw={power_at(latch):g} code_errors=0 therm_margin_ns=3"
            for latch in LATCHES if ("power", latch) != skip]
    (folder / "power_typ.txt").write_text("\n".join(rows))


def test_rows_are_read_by_latch(tmp_path):
    write_logs(tmp_path, lambda latch: 1.8)
    rows = read_rows(tmp_path / "gain_slow.txt")
    assert sorted(rows) == list(LATCHES)
    assert rows[15.0]["preamp_gain_mv"] == 25.0


def test_a_log_without_rows_fails(tmp_path):
    (tmp_path / "gain_typ.txt").write_text("preamp_gain_mv = 11\n")
    with pytest.raises(ValueError):
        read_rows(tmp_path / "gain_typ.txt")


def test_table_gives_the_latest_latch_within_the_target(tmp_path):
    # 1.726 mW at 13.5 ns rising 0.035 mW a ns puts 15 ns at 1.7785 + 0.114 and 15.5 ns at 1.796 + 0.114
    write_logs(tmp_path, lambda latch: 1.726 + 0.035 * (latch - 13.5))
    text = table(tmp_path)
    assert text.split("\n")[-1].endswith("15 ns")
    assert "| 13.5 ns | 23.50 | 23.50 | 23.50 | 0 | 1.726 | 1.840 | 0 |" in text
    write_logs(tmp_path, lambda latch: 2.0 - 0.1 * (latch - 13.5))
    assert table(tmp_path).split("\n")[-1].endswith("16 ns")


def test_table_says_when_no_latch_fits(tmp_path):
    write_logs(tmp_path, lambda latch: 1.85)
    assert table(tmp_path).split("\n")[-1].endswith("none of the swept edges")


def test_table_fails_on_a_missing_row(tmp_path):
    write_logs(tmp_path, lambda latch: 1.8, skip=("fast", 14.5))
    with pytest.raises(ValueError):
        table(tmp_path)
    write_logs(tmp_path, lambda latch: 1.8, skip=("power", 16.0))
    with pytest.raises(ValueError):
        table(tmp_path)
