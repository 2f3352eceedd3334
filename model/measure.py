#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  SNDR, INL and resolution of the model
# ---------------------------------------------------------------------------
import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402

LSB_12           = 1.0 / 4096    # 12 bits over the 1 V differential span, V
FULL_SCALE       = 0.5           # sine amplitude at the no-overload edge, V
IDEAL            = {16: (600.0, 535.5), 64: (10080.0, 7507.5)}   # codes per V, code at 0 V

# dynamic test, 64 periods with noise on
SINE_AMPLITUDE   = 0.45          # V
SINE_CONVERSIONS = 4096
SINE_CYCLES      = 67

# static sweep, 64 periods with noise off
SWEEP_SPAN       = 0.45          # V
POINTS_PER_LSB   = 8

# 16-period resolution, noise on
FAST_POINTS      = 2048


def _as_codes(codes, least):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < least:
        raise ValueError("need a 1-D record of at least %d codes" % least)
    if not np.all(np.isfinite(codes)):
        raise ValueError("the record holds a non-finite code")
    return codes


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------
def sndr_db(codes, cycles):
    """Signal power in the coherent bin over every other bin but DC."""
    codes = _as_codes(codes, 16)
    if int(cycles) != cycles or not 0 < cycles < codes.size / 2:
        raise ValueError("the sine bin %r is not inside the spectrum" % (cycles,))
    spectrum = np.fft.rfft(codes - codes.mean())
    power = np.abs(spectrum) ** 2
    power[1:] *= 2.0
    if codes.size % 2 == 0:
        power[-1] /= 2.0
    signal = power[int(cycles)]
    if signal < power[1:].max():
        raise ValueError("bin %d does not hold the sine" % cycles)
    rest = power[1:].sum() - signal
    if rest <= 0.0:
        raise ValueError("no noise or distortion left in the record")
    return 10.0 * math.log10(signal / rest)


def enob(sndr, amplitude=SINE_AMPLITUDE):
    """Effective bits referred to a full-scale sine of FULL_SCALE."""
    return (sndr - 1.76 + 20.0 * math.log10(FULL_SCALE / amplitude)) / 6.02


# ---------------------------------------------------------------------------
# static transfer
# ---------------------------------------------------------------------------
def sweep_levels(span=SWEEP_SPAN, points_per_lsb=POINTS_PER_LSB):
    """Levels at the middles of equal steps over +-span, a whole number of LSB bins."""
    bins = int(round(2 * span / LSB_12))
    step = 2 * span / (bins * points_per_lsb)
    return -span + step * (np.arange(bins * points_per_lsb) + 0.5)


def static_figures(levels, codes, periods=64, points_per_lsb=POINTS_PER_LSB):
    """INL, DNL, offset and gain from a fine DC sweep.

    Codes and levels are averaged over each 12-bit LSB bin, which takes out
    the quantization of the native code (2.46 codes a bin at 64 periods)
    and most of any noise. The averaged transfer is fitted with a
    least-squares line, and INL is its residual in 12-bit LSB. DNL is the
    change of that residual between adjacent bins.
    """
    levels = np.asarray(levels, dtype=float)
    codes = _as_codes(codes, 4 * points_per_lsb)
    if levels.shape != codes.shape or not np.all(np.isfinite(levels)):
        raise ValueError("levels and codes differ in length or hold a non-finite level")
    if codes.size % points_per_lsb:
        raise ValueError("the sweep is not a whole number of %d-point bins" % points_per_lsb)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the sweep levels must rise")
    if periods not in IDEAL:
        raise ValueError("no ideal transfer for %r periods" % (periods,))

    level_mean = levels.reshape(-1, points_per_lsb).mean(axis=1)
    code_mean = codes.reshape(-1, points_per_lsb).mean(axis=1)
    width = np.diff(level_mean)
    if np.any(np.abs(width - LSB_12) > 1e-3 * LSB_12):
        raise ValueError("the bins are not one 12-bit LSB apart")

    ideal_slope, ideal_intercept = IDEAL[periods]
    slope, intercept = np.polyfit(level_mean, code_mean, 1)
    if not 0.5 < slope / ideal_slope < 1.5:
        raise ValueError("the codes do not follow the input, %.4g codes per V" % slope)
    inl = (code_mean - (slope * level_mean + intercept)) / slope / LSB_12
    return {
        "inl_lsb": float(np.abs(inl).max()),
        "dnl_lsb": float(np.abs(np.diff(inl)).max()),
        "offset_v": float((intercept - ideal_intercept) / slope),
        "gain_error_pct": float((slope / ideal_slope - 1.0) * 100.0),
        "inl_curve": inl,
        "inl_levels": level_mean,
    }


def resolution(levels, codes, periods=16):
    """rms error of single conversions against their least-squares line.

    It holds noise and quantization together. The bits are those of an
    ideal quantizer with the same rms error (step over root 12) over the
    1 V span.
    """
    levels = np.asarray(levels, dtype=float)
    codes = _as_codes(codes, 16)
    if levels.shape != codes.shape or not np.all(np.isfinite(levels)):
        raise ValueError("levels and codes differ in length or hold a non-finite level")
    if np.ptp(levels) <= 0:
        raise ValueError("the levels do not span a range")
    if periods not in IDEAL:
        raise ValueError("no ideal transfer for %r periods" % (periods,))
    slope, intercept = np.polyfit(levels, codes, 1)
    if not 0.5 < slope / IDEAL[periods][0] < 1.5:
        raise ValueError("the codes do not follow the input, %.4g codes per V" % slope)
    rms = float(np.sqrt(np.mean((codes - (slope * levels + intercept)) ** 2)))
    if rms < 1e-6:
        raise ValueError("the codes lie on a line, so they are not quantized")
    return {"rms_codes": rms, "bits": math.log2(slope * 2 * FULL_SCALE / (rms * math.sqrt(12.0)))}


# ---------------------------------------------------------------------------
# whole model run
# ---------------------------------------------------------------------------
def model_figures(params, folder=run.DEFAULT_BUILD, seed=1):
    figures = {}
    run.build(folder)
    start = time.time()

    codes = run.run(params, run.sine_stimulus(SINE_AMPLITUDE, SINE_CYCLES, SINE_CONVERSIONS, fast=False),
                    fast=False, folder=folder, seed=seed, noise=True)
    figures["sndr_db"] = sndr_db(codes, SINE_CYCLES)
    figures["enob"] = enob(figures["sndr_db"])

    levels = sweep_levels()
    codes = run.run(params, run.dc_stimulus(levels), fast=False, folder=folder, seed=seed, noise=False)
    static = static_figures(levels, codes, periods=64)
    for name in ("inl_lsb", "dnl_lsb", "offset_v", "gain_error_pct"):
        figures[name] = static[name]

    levels = np.linspace(-SWEEP_SPAN, SWEEP_SPAN, FAST_POINTS)
    codes = run.run(params, run.dc_stimulus(levels), fast=True, folder=folder, seed=seed, noise=True)
    fast = resolution(levels, codes, periods=16)
    figures["fast_rms_codes"] = fast["rms_codes"]
    figures["fast_bits"] = fast["bits"]

    figures["run_s"] = time.time() - start
    return figures


def main():
    parser = argparse.ArgumentParser(description="SNDR, INL and resolution of the model")
    parser.add_argument("params", help="parameter file, one name and value a line")
    parser.add_argument("--build", default=str(run.DEFAULT_BUILD), help="build folder")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        params = run.read_params(args.params)
        figures = model_figures(params, args.build, args.seed)
    except (OSError, ValueError, RuntimeError, subprocess.SubprocessError) as problem:
        print("measure.py: %s" % problem, file=sys.stderr)
        return 2
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
