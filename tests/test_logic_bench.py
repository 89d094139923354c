# ============================================================================
# test_logic_bench.py    Runner and output reader of the logic benches
# ============================================================================
import shutil
import stat
from pathlib import Path

import pytest

from make_cases import CASES
from tramp19 import logic_bench
from tramp19.logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Output reader
# ----------------------------------------------------------------------------
def test_good_logic_output():
    result = logic_bench.parse(case("logic_good.log"), "logic")
    assert result.figures == {"failures": 0, "checks": 280}
    assert result.sections["ovp_during_ramp"] == (60, 0)
    assert result.coverage["trips_at_level_0"] == 1
    assert not result.notes


def test_good_reset_output():
    result = logic_bench.parse(case("reset_good.log"), "reset")
    assert result.figures == {"unknowns": 0, "checks": 480}
    assert len(result.sections) == logic_bench.PHASES


def test_failures_are_read_with_their_lines():
    result = logic_bench.parse(case("logic_failing.log"), "logic")
    assert result.figures == {"failures": 2, "checks": 280}
    assert len(result.notes) == 2


def test_unknowns_are_read_with_their_lines():
    result = logic_bench.parse(case("reset_failing.log"), "reset")
    assert result.figures == {"unknowns": 1, "checks": 480}
    assert result.notes[0].startswith("unknown at 1084.600 ns")


@pytest.mark.parametrize("name, bench, says", [
    ("logic_cut.log",      "logic", "end marker"),
    ("logic_garbled.log",  "logic", "not understood"),
    ("logic_missing.log",  "logic", "figure failures missing"),
    ("logic_doubled.log",  "logic", "appears twice"),
    ("reset_missing.log",  "reset", "release_phase_9"),
    ("reset_doubled.log",  "reset", "appears twice"),
    ("logic_good.log",     "reset", "section counts failures"),
    ("reset_good.log",     "logic", "section counts unknowns"),
])
def test_broken_output_is_refused(name, bench, says):
    with pytest.raises(BenchError, match=says):
        logic_bench.parse(case(name), bench)


@pytest.mark.parametrize("old, new, says", [
    ("checks = 280\n",                  "checks = 281\n",                 "sum of the sections"),
    ("failures = 0\n",                  "failures = 1\n",                 "sum of the sections"),
    ("end of logic bench\n",            "end of reset bench\n",           "not understood"),
    ("end of logic bench\n",            "end of logic bench\nchecks = 1\n", "follows the end marker"),
    ("coverage trips = 3\n",            "coverage trips = 3\ncoverage trips = 4\n", "appears twice"),
    ("coverage trips = 3\n",            "unknowns = 0\n",                 "does not belong"),
    ("section random checks",           "section randomly checks",        "unknown section"),
    ("coverage trips = 3\n",            "mismatch at 1.000 ns in random: seg\n", "lines that show them"),
])
def test_altered_output_is_refused(old, new, says):
    text = case("logic_good.log")
    assert old in text
    with pytest.raises(BenchError, match=says):
        logic_bench.parse(text.replace(old, new), "logic")


def test_failures_without_their_lines_are_refused():
    text = case("logic_failing.log")
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("mismatch", "failure ")))
    with pytest.raises(BenchError, match="lines that show them"):
        logic_bench.parse(text, "logic")


def test_no_checks_is_refused():
    text = case("reset_good.log").replace("checks = 30 ", "checks = 0 ").replace("checks = 480", "checks = 0")
    with pytest.raises(BenchError, match="no checks"):
        logic_bench.parse(text, "reset")


# ----------------------------------------------------------------------------
# Runner with stand-in tools
# ----------------------------------------------------------------------------
def stand_in(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


@pytest.fixture
def tools(tmp_path, monkeypatch):
    """A PATH that holds only the stand-ins written into it."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return folder


def run_main(argv, capsys):
    code = logic_bench.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_runner_prints_the_figures(tools, tmp_path, capsys):
    stand_in(tools, "iverilog", "exit 0")
    stand_in(tools, "vvp", f"/bin/cat {CASES / 'logic_good.log'}")
    code, out, _ = run_main(["logic", "--work", str(tmp_path / "work")], capsys)
    assert code == 0
    assert out == "failures = 0\nchecks = 280\n"
    assert (tmp_path / "work" / "logic.log").read_text() == case("logic_good.log")


def test_runner_works_in_the_signoff_folder(tools, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    stand_in(tools, "iverilog", "exit 0")
    stand_in(tools, "vvp", f"/bin/cat {CASES / 'reset_good.log'}")
    code, out, _ = run_main(["reset"], capsys)
    assert code == 0
    assert out == "unknowns = 0\nchecks = 480\n"
    assert (tmp_path / "signoff" / "reset.log").is_file()


@pytest.mark.parametrize("iverilog, vvp, says", [
    (None,              "exit 0",                          "iverilog not found"),
    ("exit 0",          None,                              "vvp not found"),
    ("exit 1",          "exit 0",                          "iverilog exited with 1"),
    ("exit 0",          "exit 2",                          "vvp exited with 2"),
    ("exit 0",          f"/bin/cat {CASES / 'logic_good.log'}; exit 1", "vvp exited with 1"),
    ("exit 0",          f"/bin/cat {CASES / 'logic_cut.log'}",  "end marker"),
    ("exit 0",          f"/bin/cat {CASES / 'logic_garbled.log'}", "not understood"),
    ("exit 0",          f"/bin/cat {CASES / 'logic_missing.log'}", "missing"),
    ("exit 0",          f"/bin/cat {CASES / 'logic_doubled.log'}", "twice"),
])
def test_runner_prints_no_figure_when_a_step_fails(tools, tmp_path, capsys, iverilog, vvp, says):
    if iverilog is not None:
        stand_in(tools, "iverilog", iverilog)
    if vvp is not None:
        stand_in(tools, "vvp", vvp)
    code, out, err = run_main(["logic", "--work", str(tmp_path / "work")], capsys)
    assert code != 0
    assert out == ""
    assert says in err


def test_runner_refuses_a_missing_rtl(tools, tmp_path, capsys):
    stand_in(tools, "iverilog", "exit 0")
    stand_in(tools, "vvp", f"/bin/cat {CASES / 'logic_good.log'}")
    code, out, err = run_main(["logic", "--rtl", str(tmp_path / "nothing.sv"),
                               "--work", str(tmp_path / "work")], capsys)
    assert code != 0
    assert out == ""
    assert "missing" in err


# ----------------------------------------------------------------------------
# Real benches
# ----------------------------------------------------------------------------
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not on PATH")


@needs_icarus
def test_logic_bench_passes_on_the_rtl(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    result, _ = logic_bench.run("logic", tmp_path)
    assert result.figures["failures"] == 0
    assert result.figures["checks"] >= 20000
    assert result.coverage["random_clocks"] >= 20000


@needs_icarus
def test_reset_bench_passes_on_the_rtl(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    result, _ = logic_bench.run("reset", tmp_path)
    assert result.figures["unknowns"] == 0
    assert result.figures["checks"] > 0
