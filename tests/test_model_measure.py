# ---------------------------------------------------------------------------
# test_model_measure.py  known answers for the model measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import run      # noqa: E402

LSB = measure.LSB_12


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
def coherent_sine(amplitude, sigma, conversions=4096, cycles=67, seed=3, offset=7500.0):
    rng = np.random.default_rng(seed)
    n = np.arange(conversions)
    return offset + amplitude * np.sin(2 * np.pi * cycles * n / conversions + 0.3) \
        + rng.normal(0.0, sigma, conversions)


def test_sndr_of_sine_with_known_noise():
    # 2000-code amplitude with 1 code rms: 10 log10(2000^2 / 2) = 63.01 dB
    value = measure.sndr_db(coherent_sine(2000.0, 1.0), 67)
    assert value == pytest.approx(63.01, abs=0.2)


def test_sndr_tracks_noise_power_and_amplitude():
    base = measure.sndr_db(coherent_sine(2000.0, 1.0), 67)
    assert base - measure.sndr_db(coherent_sine(2000.0, math.sqrt(2.0)), 67) == pytest.approx(3.01, abs=0.25)
    assert base - measure.sndr_db(coherent_sine(1000.0, 1.0), 67) == pytest.approx(6.02, abs=0.25)


def test_sndr_counts_harmonics_and_ignores_dc():
    n = np.arange(4096)
    sine = coherent_sine(2000.0, 1.0)
    third = sine + 2.0 * np.sin(2 * np.pi * 3 * 67 * n / 4096)
    # noise power 1 plus the harmonic's 2, so 4.77 dB less
    assert measure.sndr_db(sine, 67) - measure.sndr_db(third, 67) == pytest.approx(4.77, abs=0.25)
    assert measure.sndr_db(sine + 3000.0, 67) == pytest.approx(measure.sndr_db(sine, 67), abs=1e-9)


@pytest.mark.parametrize("codes, cycles", [
    ([], 67),
    (np.full(4096, np.nan), 67),
    (coherent_sine(2000.0, 1.0), 0),
    (coherent_sine(2000.0, 1.0), 2048),
    (coherent_sine(2000.0, 1.0), 61),
    (coherent_sine(2000.0, 1.0)[:10], 3),
])
def test_sndr_rejects_bad_records(codes, cycles):
    with pytest.raises(ValueError):
        measure.sndr_db(codes, cycles)


def test_enob_refers_to_full_scale():
    assert measure.enob(74.0, amplitude=0.5) == pytest.approx((74.0 - 1.76) / 6.02)
    assert measure.enob(74.0, amplitude=0.25) - measure.enob(74.0, amplitude=0.5) == pytest.approx(1.0, abs=0.01)


# ---------------------------------------------------------------------------
# static transfer
# ---------------------------------------------------------------------------
def quantized(effective, slope=10080.0, intercept=7507.5):
    return np.floor(slope * effective + intercept + 0.5)


def bowed(peak_lsb):
    # c v^2 over +-0.45 V leaves c (0.45^2 - 0.45^2 / 3) at the ends after the
    # line fit, and half of that, opposite in sign, at the middle
    levels = measure.sweep_levels()
    c = peak_lsb * LSB / (0.45 ** 2 * 2.0 / 3.0)
    return levels, quantized(levels + c * levels ** 2)


@pytest.mark.parametrize("peak", [2.0, -2.0, 1.0])
def test_inl_of_known_bow(peak):
    levels, codes = bowed(peak)
    figures = measure.static_figures(levels, codes)
    curve = figures["inl_curve"]
    middle = curve.size // 2
    assert figures["inl_lsb"] == pytest.approx(abs(peak), abs=0.1)
    assert curve[0] == pytest.approx(peak, abs=0.1)
    assert curve[-1] == pytest.approx(peak, abs=0.1)
    assert curve[middle] == pytest.approx(-peak / 2, abs=0.1)


def test_ideal_quantizer_gives_small_inl_and_no_offset():
    levels = measure.sweep_levels()
    figures = measure.static_figures(levels, quantized(levels))
    assert figures["inl_lsb"] < 0.1
    assert figures["dnl_lsb"] < 0.15
    assert abs(figures["offset_v"]) < 2e-6
    assert abs(figures["gain_error_pct"]) < 1e-3


def test_offset_and_gain_of_known_line():
    levels = measure.sweep_levels()
    figures = measure.static_figures(levels, quantized(levels + 1e-3, slope=10080.0 * 1.01))
    assert figures["offset_v"] == pytest.approx(1e-3, abs=5e-6)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=0.005)
    figures = measure.static_figures(levels, quantized(levels - 2e-3, slope=10080.0 * 0.98))
    assert figures["offset_v"] == pytest.approx(-2e-3, abs=5e-6)
    assert figures["gain_error_pct"] == pytest.approx(-2.0, abs=0.005)


def test_dnl_of_known_step():
    levels = measure.sweep_levels()
    step = 0.5 * LSB * 10080.0
    codes = 10080.0 * levels + 7507.5 + np.where(np.arange(levels.size) >= 8 * 2000, step, 0.0)
    assert measure.static_figures(levels, codes)["dnl_lsb"] == pytest.approx(0.5, abs=0.02)


def test_static_figures_at_16_periods():
    levels = measure.sweep_levels()
    figures = measure.static_figures(levels, 600.0 * 1.02 * levels + 535.5, periods=16)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("change", ["short", "nan", "partial_bin", "falling", "periods", "flat"])
def test_static_figures_reject_bad_sweeps(change):
    levels = measure.sweep_levels()
    codes = quantized(levels)
    periods = 64
    if change == "short":
        codes = codes[:-8]
    elif change == "nan":
        codes[100] = np.nan
    elif change == "partial_bin":
        levels, codes = levels[:-3], codes[:-3]
    elif change == "falling":
        levels, codes = levels[::-1], codes[::-1]
    elif change == "periods":
        periods = 32
    elif change == "flat":
        codes = np.full(levels.size, 7507.0)
    with pytest.raises(ValueError):
        measure.static_figures(levels, codes, periods=periods)


# ---------------------------------------------------------------------------
# 16-period resolution
# ---------------------------------------------------------------------------
def test_resolution_of_ideal_quantizer():
    levels = np.linspace(-0.45, 0.45, 4096)
    figures = measure.resolution(levels, quantized(levels, 600.0, 535.5))
    assert figures["rms_codes"] == pytest.approx(1 / math.sqrt(12), rel=0.03)
    assert figures["bits"] == pytest.approx(math.log2(600.0), abs=0.05)


def test_resolution_with_known_noise():
    rng = np.random.default_rng(5)
    levels = np.linspace(-0.45, 0.45, 8192)
    codes = quantized(levels + rng.normal(0.0, 0.5 / 600.0, levels.size), 600.0, 535.5)
    figures = measure.resolution(levels, codes)
    assert figures["rms_codes"] == pytest.approx(math.sqrt(0.25 + 1 / 12), rel=0.04)
    assert figures["bits"] == pytest.approx(math.log2(600.0) - 1.0, abs=0.06)


@pytest.mark.parametrize("levels, codes", [
    (np.zeros(100), np.arange(100.0)),
    (np.linspace(-0.45, 0.45, 100), np.linspace(0, 1, 99)),
    (np.linspace(-0.45, 0.45, 100), np.full(100, np.inf)),
    (np.linspace(-0.45, 0.45, 100), 600.0 * np.linspace(-0.45, 0.45, 100)),
    (np.linspace(-0.45, 0.45, 100), np.round(10080.0 * np.linspace(-0.45, 0.45, 100))),
])
def test_resolution_rejects_bad_input(levels, codes):
    with pytest.raises(ValueError):
        measure.resolution(levels, codes)


# ---------------------------------------------------------------------------
# files of run.py
# ---------------------------------------------------------------------------
IDEAL_PARAMS = ROOT / "tests" / "cases" / "model_ideal.params"


def test_ideal_parameter_file_is_complete():
    params = run.read_params(IDEAL_PARAMS)
    assert list(params) == run.PARAM_NAMES


@pytest.mark.parametrize("text", ["vref_v 0.5 0.6\n", "vref_v\n", "vref_v abc\n", "extra_name 1\n"])
def test_read_params_rejects_garbled_lines(tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(IDEAL_PARAMS.read_text() + text)
    with pytest.raises(ValueError):
        run.read_params(path)


def test_write_params_rejects_missing_and_unknown_names(tmp_path):
    params = run.read_params(IDEAL_PARAMS)
    del params["ota2_gain"]
    with pytest.raises(ValueError):
        run.write_params(params, tmp_path / "a.params")
    params["ota2_gain"] = 1e9
    params["ota3_gain"] = 1e9
    with pytest.raises(ValueError):
        run.write_params(params, tmp_path / "b.params")


def test_sine_stimulus_is_coherent():
    text, conversions = run.sine_stimulus(0.45, 67, 4096, fast=False)
    frequency = float(text.split("frequency")[1].split()[0])
    assert conversions == 4096
    assert frequency * 4096 * 522 / 8e6 == pytest.approx(67.0, rel=1e-12)
    with pytest.raises(ValueError):
        run.sine_stimulus(0.45, 64, 4096, fast=False)
    with pytest.raises(ValueError):
        run.sine_stimulus(0.45, 2049, 4096, fast=False)
