# ------------------------------------------------------------------------
# test_settle_measure.py  known answers for the settling envelope of settle
# ------------------------------------------------------------------------
# The phase timing and the transfer-settling measure of benches/settle.sp
# run here on stand-in waveforms: x1 steps by the designed step in each
# measured transfer (the third of each case, the seventh and the eighth of
# each deep case), with error bumps of known height placed inside and just
# outside the window from 50 ns to 56.5 ns, and the bottom plates decay
# with a known time constant.
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "settle.sp").read_text()

# topi mid-rise of each measured transfer, its sign and its figure, in the
# order of the deck: six cases, then six deep cases of two transfers each
MEASURED = []
for k, cm in enumerate(["cm055", "cm055", "cm025", "cm025", "cm080", "cm080"]):
    MEASURED.append((2315e-9 + k * 1250e-9, 1 if k % 2 == 0 else -1, cm, False))
for j, cm in enumerate(["cm055", "cm055", "cm025", "cm025", "cm080", "cm080"]):
    for lev, name in enumerate(["x030", "x034"]):
        MEASURED.append((10315e-9 + j * 2375e-9 + lev * 625e-9, 1 if j % 2 == 0 else -1,
                         name + "_" + cm, lev == 1))
CASES = len(MEASURED)
STOP = 24.2e-6


def section(start, end):
    i = DECK.index(start)
    return DECK[i:DECK.index(end, i)]


def designed_step(sign):
    return (0.5 * 0.5 * sign + sign * 0.8 * 0.5) / 15


def pwl(points):
    return " ".join("%.6g %.9g" % (t, v) for t, v in points)


def x1_points(errors, outside, steps):
    """x1 differential: each measured transfer steps at its topi rise, with
    a triangle of height errors[k] (fraction of the step) peaking at 53 ns
    and bumps of outside[k] at 42 ns and 62 ns, outside the window. The
    eighth transfer of a deep case starts from the seventh's final value."""
    points = [(0.0, 0.0)]
    level = 0.0
    for k, (t0, _, _, follows) in enumerate(MEASURED):
        if not follows:
            level = 0.0
        step = steps[k]
        final = level + step
        def at(ns, value):
            points.append((t0 + ns * 1e-9, value))
        at(-5, level)
        at(2, final)
        at(38, final)
        at(42, final + outside[k] * step)
        at(46, final)
        at(50, final)
        at(53, final + errors[k] * step)
        at(56.5, final)
        at(58, final)
        at(62, final + outside[k] * step)
        at(66, final)
        last = k + 1 == CASES or not MEASURED[k + 1][3]
        if last:
            # reset back to zero before the next case
            at(560, final)
            at(600, 0.0)
            level = 0.0
        else:
            level = final
    points.append((STOP, 0.0))
    return points


def bottom_points(tau):
    points = [(0.0, 0.0)]
    for t0, _, _, _ in MEASURED:
        points.append((t0 - 1e-9, 0.5))
        for n in range(0, 41):
            t = n * 0.5e-9
            points.append((t0 + t, 0.5 * math.exp(-t / tau)))
        points.append((t0 + 400e-9, 0.0))
    points.append((STOP, 0.0))
    return points


def run(tmp_path, errors, outside=None, steps=None, tau=2e-9, measure=None):
    outside = outside or [0.0] * CASES
    steps = steps or [designed_step(m[1]) for m in MEASURED]
    phases = section("* phases, 125 ns sub-period", "* gate lines through 100 Ohm")
    topi = re.search(r"^btopi\s+topi_s.*$", DECK, re.M).group(0)
    inputs = section("vinp   vinp_src", "* ------------------------------------------------------------------------\n* phases")
    measure = measure or section("* transfer settling, each case", "* input switch on-resistance")
    x1 = x1_points(errors, outside, steps)
    deck = f"""settle measure test
.param vdd=1.08
vdd   vdda 0 1.08
vcm   vcm  0 0.35
{inputs}
{phases}
{topi}
etopi topi 0 topi_s 0 1
vx1p  x1p  vcmx pwl({pwl(x1)})
vx1m  vcmx 0 0.35
rx1n  x1n  vcmx 1
.subckt standin ref
vbp bp ref pwl({pwl(bottom_points(tau))})
rbn bn ref 1
.ends standin
xdut 0 standin
.control
save x1p x1n topi vcm vdda vinp_src vinn_src v(xdut.bp) v(xdut.bn)
tran 0.1n 24.2u
let xd = v(x1p)-v(x1n)
{measure}
.endc
.end
"""
    path = tmp_path / "settle.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M))
    return figures, out.stdout + out.stderr


def value(figures, name, log):
    assert name in figures, log
    return float(figures[name])


def errors_by_name(values, base=1e-4):
    """Errors of each measured transfer, from {figure name: [error of the
    positive sign, error of the negative sign]}; the rest take base."""
    errors = []
    for _, sign, name, _ in MEASURED:
        pair = values.get(name, [base, base])
        errors.append(pair[0] if sign > 0 else pair[1])
    return errors


def test_error_inside_the_window(tmp_path):
    errors = errors_by_name({
        "cm055": [1e-4, 2e-4], "cm025": [3e-4, 4e-4], "cm080": [5e-4, 6e-4],
        "x030_cm055": [0.7e-4, 0.8e-4], "x030_cm025": [1.1e-4, 0.9e-4],
        "x030_cm080": [1.2e-4, 1.3e-4], "x034_cm055": [2.5e-4, 1.5e-4],
        "x034_cm025": [1.6e-4, 1.7e-4], "x034_cm080": [1.8e-4, 1.9e-4]}, base=0)
    figures, log = run(tmp_path, errors)
    expect = {"cm055": 0.02, "cm025": 0.04, "cm080": 0.06, "x030_cm055": 0.008,
              "x030_cm025": 0.011, "x030_cm080": 0.013, "x034_cm055": 0.025,
              "x034_cm025": 0.017, "x034_cm080": 0.019}
    for name, pct in expect.items():
        assert value(figures, "err_pct_" + name, log) == pytest.approx(pct, rel=0.05), name
    assert value(figures, "err_pct", log) == pytest.approx(0.06, rel=0.05)


def test_twice_the_error(tmp_path):
    figures, log = run(tmp_path, [4e-4] * CASES)
    assert value(figures, "err_pct", log) == pytest.approx(0.04, rel=0.05)
    assert value(figures, "err_pct_x034_cm080", log) == pytest.approx(0.04, rel=0.05)


@pytest.mark.parametrize("values, worst", [
    ({"cm055": [5e-4, 1e-4]}, 0.05),
    ({"cm055": [1e-4, 5e-4]}, 0.05),
    ({"x034_cm025": [7e-4, 1e-4]}, 0.07),
    ({"x034_cm025": [1e-4, 7e-4]}, 0.07),
    ({"x030_cm080": [1e-4, 6e-4]}, 0.06),
    ({"x030_cm080": [6e-4, 1e-4]}, 0.06),
])
def test_worst_of_either_sign_and_case(tmp_path, values, worst):
    figures, log = run(tmp_path, errors_by_name(values))
    assert value(figures, "err_pct", log) == pytest.approx(worst, rel=0.05)
    name = next(iter(values))
    assert value(figures, "err_pct_" + name, log) == pytest.approx(worst, rel=0.05)
    assert value(figures, "err_pct_x030_cm025", log) == pytest.approx(0.01, rel=0.05)


def test_bumps_outside_the_window_are_left_out(tmp_path):
    figures, log = run(tmp_path, [1e-4] * CASES, outside=[5e-3] * CASES)
    assert value(figures, "err_pct", log) == pytest.approx(0.01, rel=0.05)


def test_bottom_short_time_constant(tmp_path):
    figures, log = run(tmp_path, [1e-4] * CASES, tau=2e-9)
    assert value(figures, "short_tau_ns", log) == pytest.approx(2.0, rel=0.05)
    figures, log = run(tmp_path, [1e-4] * CASES, tau=4e-9)
    assert value(figures, "short_tau_ns", log) == pytest.approx(4.0, rel=0.05)


@pytest.mark.parametrize("k", [2, 13])
def test_step_off_its_design_fails(tmp_path, k):
    steps = [designed_step(m[1]) for m in MEASURED]
    steps[k] *= 2
    figures, log = run(tmp_path, [1e-4] * CASES, steps=steps)
    assert value(figures, "err_pct", log) >= 100
    assert value(figures, "err_pct_" + MEASURED[k][2], log) >= 100


def test_swapped_sign_fails(tmp_path):
    steps = [-designed_step(m[1]) for m in MEASURED]
    figures, log = run(tmp_path, [1e-4] * CASES, steps=steps)
    assert value(figures, "err_pct", log) >= 100
    assert value(figures, "err_pct_x034_cm055", log) >= 100


def test_missing_bottom_probe_fails(tmp_path):
    measure = section("* transfer settling, each case", "* input switch on-resistance")
    measure = measure.replace("v(xdut.bp)", "v(xdut.nowhere)")
    figures, log = run(tmp_path, [1e-4] * CASES, measure=measure)
    assert re.search(r"^Error", log, re.M)
    assert value(figures, "short_tau_ns", log) >= 1000
