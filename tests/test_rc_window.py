# ============================================================================
# test_rc_window.py    Short rc window comparison on typed-in run logs
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rc_window" / "compare.py"
RUNS   = ROOT / "tests" / "cases" / "rc_window_runs"


def compare(long, short):
    return subprocess.run([sys.executable, str(SCRIPT), str(long), str(short)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def runs_copy(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(RUNS, folder)
    return folder


def row(output, figure):
    return next(line.split() for line in output.splitlines() if f" {figure} " in line)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_known_differences():
    result = compare(RUNS / "long", RUNS / "short")
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines()[-1] == "1 of 8 figures outside their bounds"
    assert row(result.stdout, "pout_dbm")[2:6] == ["18.2534", "18.2234", "-0.0300", "within"]
    assert row(result.stdout, "vdg_thin_peak_v")[4:6] == ["+0.0120", "outside"]
    assert row(result.stdout, "drain_eff_pct")[4:6] == ["+0.0525", "within"]


def test_equal_runs_agree():
    result = compare(RUNS / "long", RUNS / "long")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "0 of 8 figures outside their bounds"


def test_swapped_runs_flip_the_sign():
    result = compare(RUNS / "short", RUNS / "long")
    assert row(result.stdout, "pout_dbm")[4] == "+0.0300"


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
def test_missing_post_log_refused(tmp_path):
    folder = runs_copy(tmp_path)
    (folder / "short" / "hot" / "post.log").unlink()
    result = compare(folder / "long", folder / "short")
    assert result.returncode == 2
    assert "post.log: missing" in result.stderr


def test_garbled_figure_refused(tmp_path):
    folder = runs_copy(tmp_path)
    log = folder / "short" / "hot" / "run.log"
    log.write_text(log.read_text().replace("vgd_drv_peak_v = 2.9447", "vgd_drv_peak_v = nan 2.9447"))
    result = compare(folder / "long", folder / "short")
    assert result.returncode == 2
    assert "no vgd_drv_peak_v" in result.stderr


def test_figure_printed_twice_refused(tmp_path):
    folder = runs_copy(tmp_path)
    log = folder / "long" / "hot" / "post.log"
    log.write_text(log.read_text() + "pout_dbm = 17.0\n")
    result = compare(folder / "long", folder / "short")
    assert result.returncode == 2
    assert "pout_dbm printed more than once" in result.stderr


def test_unlike_corners_refused(tmp_path):
    folder = runs_copy(tmp_path)
    (folder / "short" / "hot").rename(folder / "short" / "cold")
    result = compare(folder / "long", folder / "short")
    assert result.returncode == 2
    assert "corners differ" in result.stderr


def test_missing_bench_folder_refused(tmp_path):
    result = compare(tmp_path / "nothing", RUNS / "short")
    assert result.returncode == 2
    assert "missing" in result.stderr
