# ---------------------------------------------------------------------------
# test_model.py  Verilator model against the ideal loop
# ---------------------------------------------------------------------------
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import run      # noqa: E402

IDEAL_PARAMS = ROOT / "tests" / "cases" / "model_ideal.params"
LEVELS = [-0.45, -0.4437, -0.3, -0.2718, -0.1234, 0.0, 0.0371, 0.1618, 0.2, 0.3333, 0.4471, 0.45]


@pytest.fixture(scope="module")
def binary():
    return run.build()


@pytest.fixture()
def ideal():
    return run.read_params(IDEAL_PARAMS)


def ideal_loop(vin, periods):
    """The loop of architecture section 1 in exact arithmetic, decoded like adc_logic.

    Returns the code and the closest approach of x2 to a threshold over the
    decisions after the first, in v-units. The first decision is always a tie
    (x2 = -2), which the code does not depend on.
    """
    u = Fraction(vin).limit_denominator(10 ** 9) * 10
    x1 = x2 = Fraction(0)
    level = 4
    acc1 = acc2 = 4
    margin = None
    for n in range(periods):
        x2 += x1 - 2 * (2 * level - 7)
        x1 += u - (2 * level - 7)
        level = sum(1 for i in range(7) if not x2 < 2 * (i - 3))
        if n > 0:
            closest = min(abs(x2 - 2 * (i - 3)) for i in range(7))
            margin = closest if margin is None else min(margin, closest)
        acc1 += level
        acc2 += acc1
    return acc2, margin


# ---------------------------------------------------------------------------
# ideal transfer
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("fast", [True, False])
def test_ideal_parameters_give_ideal_codes(binary, ideal, fast):
    periods = run.periods(fast)
    codes = run.run(ideal, run.dc_stimulus(LEVELS), fast)
    slope, intercept = measure.IDEAL[periods]
    exact = 0
    for vin, code in zip(LEVELS, codes):
        assert abs(code - (slope * vin + intercept)) <= 1.0, (vin, code)
        # where the exact loop lands on a threshold, rounding decides
        expected, margin = ideal_loop(vin, periods)
        if margin > 1e-6:
            assert code == expected, (vin, code)
            exact += 1
    assert exact >= 6


def test_noise_off_and_seed(binary, ideal):
    ideal["noise_v"] = 300e-6
    stimulus = run.dc_stimulus([0.1234] * 40)
    quiet = run.run(ideal, stimulus, fast=False, noise=False)
    first = run.run(ideal, stimulus, fast=False, seed=7)
    again = run.run(ideal, stimulus, fast=False, seed=7)
    other = run.run(ideal, stimulus, fast=False, seed=8)
    assert np.all(quiet == quiet[0])
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_noise_is_input_referred_rms_of_a_conversion(binary, ideal):
    # 200 uV is 2.02 codes rms at 64 periods, quantization included
    ideal["noise_v"] = 200e-6
    codes = run.run(ideal, run.dc_stimulus([0.0123] * 600), fast=False, seed=3)
    rms_v = np.std(codes) / 10080.0
    assert rms_v == pytest.approx(np.sqrt(200e-6 ** 2 + (1 / 10080.0) ** 2 / 12), rel=0.12)


# ---------------------------------------------------------------------------
# gain parameters
# ---------------------------------------------------------------------------
def test_larger_input_cap_raises_the_gain(binary, ideal):
    base = run.run(ideal, run.dc_stimulus([-0.45, 0.45]), fast=False, noise=False)
    ideal["cin_f"] *= 1.02
    moved = run.run(ideal, run.dc_stimulus([-0.45, 0.45]), fast=False, noise=False)
    # 2 % of 0.45 V at 10080 codes per V
    assert moved[1] - base[1] == pytest.approx(90.7, abs=2)
    assert moved[0] - base[0] == pytest.approx(-90.7, abs=2)


def test_reference_drop_raises_the_gain(binary, ideal):
    base = run.run(ideal, run.dc_stimulus([-0.45, 0.45]), fast=True, noise=False)
    ideal["vref_drop_v"] = 5e-3
    moved = run.run(ideal, run.dc_stimulus([-0.45, 0.45]), fast=True, noise=False)
    # 1.01 % of 0.45 V at 600 codes per V
    assert moved[1] - base[1] == pytest.approx(2.7, abs=1.01)
    assert moved[0] - base[0] == pytest.approx(-2.7, abs=1.01)


def test_ota1_offset_shifts_the_code_up(binary, ideal):
    # 1 + Cu/Cin of the offset enters with every transfer, and the reset adds a little
    ideal["ota1_vos_v"] = 2e-3
    codes = run.run(ideal, run.dc_stimulus([0.0]), fast=False, noise=False)
    assert (codes[0] - 7507.5) / 10080.0 == pytest.approx(2.6 * 2e-3 + 0.12 * 2e-3, abs=2e-4)


def test_whole_run_with_ideal_parameters(binary, ideal):
    figures = measure.model_figures(ideal)
    # 28.6 uV rms quantization against a 0.45 V sine
    assert figures["sndr_db"] == pytest.approx(80.9, abs=0.4)
    assert figures["inl_lsb"] < 0.1
    assert abs(figures["gain_error_pct"]) < 1e-3
    assert figures["fast_bits"] == pytest.approx(np.log2(600.0), abs=0.05)
    assert figures["run_s"] < 60


# ---------------------------------------------------------------------------
# missing and garbled input
# ---------------------------------------------------------------------------
def run_raw(binary, tmp_path, params_text, stimulus_text, extra=("+fast=0",)):
    params = tmp_path / "model.params"
    stimulus = tmp_path / "stimulus.txt"
    params.write_text(params_text)
    stimulus.write_text(stimulus_text)
    arguments = [str(binary), "+stim=%s" % stimulus, "+codes=%s" % (tmp_path / "codes.txt"), *extra]
    if params_text is not None:
        arguments.append("+params=%s" % params)
    return subprocess.run(arguments, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("edit", [
    lambda text: text + "ota3_gain 1e9\n",
    lambda text: text.replace("ota2_gain        1e9", ""),
    lambda text: text.replace("ota2_gain        1e9", "ota2_gain 1e9x"),
    lambda text: text.replace("ota2_gain        1e9", "ota2_gain"),
    lambda text: text.replace("ota2_gain        1e9", "ota2_gain 1e9 2"),
    lambda text: text + "ota2_gain 1e9\n",
    lambda text: "",
    lambda text: text.replace("ota2_gain        1e9", "ota2_gain 0"),
    lambda text: text.replace("ota1_gain_4      1e9", "ota1_gain_4 -1e3"),
    lambda text: text.replace("ota2_settle_err  0", "ota2_settle_err 1.5"),
    lambda text: text.replace("cd2_3_f          0.2e-12", "cd2_3_f 0"),
])
def test_garbled_parameter_file_stops_the_run(binary, tmp_path, edit):
    text = IDEAL_PARAMS.read_text()
    assert edit(text) != text
    done = run_raw(binary, tmp_path, edit(text), "dc\n0.1\n")
    assert done.returncode != 0
    assert not (tmp_path / "codes.txt").exists() or (tmp_path / "codes.txt").read_text() == ""


@pytest.mark.parametrize("stimulus", [
    "",
    "dc\n",
    "ramp\n0.1\n",
    "dc\n0.1\n0.2v\n",
    "dc\n0.1 0.2\n",
    "sine\namplitude 0.4\nfrequency 100\noffset 0\n",
    "sine\namplitude 0.4\nfrequency 100\noffset 0\nconversions 2.5\n",
    "sine\namplitude 0.4\nfrequency 100\nphase 0\nconversions 4\n",
])
def test_garbled_stimulus_stops_the_run(binary, tmp_path, stimulus):
    done = run_raw(binary, tmp_path, IDEAL_PARAMS.read_text(), stimulus)
    assert done.returncode != 0


@pytest.mark.parametrize("extra", [(), ("+fast=2",)])
def test_missing_mode_stops_the_run(binary, tmp_path, extra):
    done = run_raw(binary, tmp_path, IDEAL_PARAMS.read_text(), "dc\n0.1\n", extra)
    assert done.returncode != 0


def test_missing_parameter_file_stops_the_run(binary, tmp_path):
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("dc\n0.1\n")
    done = subprocess.run([str(binary), "+stim=%s" % stimulus, "+codes=%s" % (tmp_path / "codes.txt"),
                           "+fast=0", "+params=%s" % (tmp_path / "absent.params")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
