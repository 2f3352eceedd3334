# ---------------------------------------------------------------------------
# test_flow_report.py  known answers for the figures of flow/run.sh
# ---------------------------------------------------------------------------
# The timing, DRC and log texts under tests/cases come from runs of the flow
# on adc_logic. flow_drc_early.rpt and flow_route_early.log are from a
# detailed route stopped after two iterations.
import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return (CASES / name).read_text()


SLOW = case("flow_timing_slow.rpt")
FAST = case("flow_timing_fast.rpt")
SDC = case("flow_final.sdc")
# the router's counts as its log prints them, a clean route after a last
# iteration with three, and one stopped after two iterations with 60
CLEAN_LOG = ("[INFO DRT-0199]   Number of violations = 3.\n"
             "    Completing 100% with 0 violations.\n"
             "[INFO DRT-0199]   Number of violations = 0.\n")
EARLY_DRC = case("flow_drc_early.rpt")
EARLY_LOG = ("    Completing 90% with 149 violations.\n"
             "    Completing 100% with 60 violations.\n"
             "[INFO DRT-0199]   Number of violations = 60.\n")

# ---- Timing -----------------------------------------------------------------


def test_corner_slacks_known_answer():
    assert report.corner_slacks(SLOW) == (56.9789, 0.3714)
    assert report.corner_slacks(FAST) == (60.0852, 0.1284)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_corner_in_either_order(order):
    # setup is worst at slow and hold at fast, so a swap of either shows
    result = report.figures(list(order), "", CLEAN_LOG, SDC)
    assert result["setup_slack_ns"] == 56.9789
    assert result["hold_slack_ns"] == 0.1284


def test_negative_slack_is_kept():
    text = FAST.replace("worst slack min 0.1284", "worst slack min -0.2500")
    assert report.figures([SLOW, text], "", CLEAN_LOG, SDC)["hold_slack_ns"] == -0.25


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1284\n", ""),
    ("worst slack max 60.0852", "worst slack max INF"),
    ("worst slack max 60.0852", "worst slack max 6O.0852"),
    ("worst slack max 60.0852", "worst slack max 60.0852\nworst slack max 1.0"),
    (" time 1ns", " time 1ps"),
    (" clkload3/Y", " _1075_/Y"),
    ("Found 0 partially", "Found 2 partially"),
    ("Found 4 unannotated drivers.", ""),
])
def test_garbled_timing_raises(old, new):
    assert old in FAST
    with pytest.raises(report.ReportError):
        report.corner_slacks(FAST.replace(old, new))


def test_no_corner_raises():
    with pytest.raises(report.ReportError):
        report.figures([], "", CLEAN_LOG, SDC)


# ---- Route ------------------------------------------------------------------


def test_clean_route_known_answer():
    # the router leaves an empty DRC report once no violation is left
    assert report.route_violations("", CLEAN_LOG) == 0


def test_unfinished_route_known_answer():
    assert report.route_violations(EARLY_DRC, EARLY_LOG) == 60


@pytest.mark.parametrize("drc, log", [
    (EARLY_DRC, CLEAN_LOG),
    ("", EARLY_LOG),
    ("no violations here\n", CLEAN_LOG),
    ("", ""),
])
def test_route_disagreement_raises(drc, log):
    with pytest.raises(report.ReportError):
        report.route_violations(drc, log)


# ---- Derate -----------------------------------------------------------------


@pytest.mark.parametrize("line", ["set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.0500\n"])
def test_missing_derate_raises(line):
    assert line in SDC
    with pytest.raises(report.ReportError):
        report.check_derate(SDC.replace(line, ""))


# ---- Command line -----------------------------------------------------------


def arguments(tmp_path, slow=SLOW):
    files = {"slow.rpt": slow, "fast.rpt": FAST, "drc.rpt": "", "route.log": CLEAN_LOG, "final.sdc": SDC}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return ["--timing", str(tmp_path / "slow.rpt"), str(tmp_path / "fast.rpt"),
            "--drc", str(tmp_path / "drc.rpt"), "--route-log", str(tmp_path / "route.log"),
            "--sdc", str(tmp_path / "final.sdc")]


def test_command_prints_figures(tmp_path, capsys):
    assert report.main(arguments(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 56.9789",
        "hold_slack_ns = 0.1284",
        "route_violations = 0",
    ]


def test_command_fails_on_missing_report(tmp_path, capsys):
    argv = arguments(tmp_path)
    (tmp_path / "drc.rpt").unlink()
    assert report.main(argv) != 0
    assert capsys.readouterr().out == ""


def test_command_fails_on_garbled_report(tmp_path, capsys):
    assert report.main(arguments(tmp_path, slow="worst slack max\n")) != 0
    assert capsys.readouterr().out == ""


def test_run_stops_without_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    done = subprocess.run([str(ROOT / "flow" / "run.sh")], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert done.returncode != 0
    assert " = " not in done.stdout
