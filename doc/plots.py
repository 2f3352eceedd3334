#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plots.py  datasheet plots, generated into doc/
# ------------------------------------------------------------------------
"""Draws the datasheet's model plots from a parameter file that the model
bench wrote (model.params in its run folder) and the wake-up plot from the
waveforms that the wake bench wrote (wake_wave.txt in its run folder).

    python3 doc/plots.py --params RUN/model.params --wake RUN/wake_wave.txt
"""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402
import numpy as np                                    # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import measure                                        # noqa: E402
import run                                            # noqa: E402

SIZE = (6.0, 3.4)
NOISE_CONVERSIONS = 1000


def save(figure, name):
    path = os.path.join(HERE, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print("wrote %s" % path)


# ------------------------------------------------------------------------
# model plots
# ------------------------------------------------------------------------
def linearity(params, build, note):
    levels = measure.sweep_levels()
    codes = run.run(params, run.dc_stimulus(levels), fast=False, folder=build, noise=False)
    static = measure.static_figures(levels, codes, periods=64)
    centres, inl = static["inl_levels"], static["inl_curve"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.8), sharex=True)
    top.plot(levels, codes, lw=0.8)
    top.set_ylabel("code, 64 periods")
    top.set_title("transfer and INL, least-squares line (%s)" % note, fontsize=9)
    bottom.plot(centres, inl, lw=0.8)
    bottom.set_xlabel("differential input (V)")
    bottom.set_ylabel("INL (12-bit LSB)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "inl.png")


def spectrum(params, build, note):
    codes = run.run(params, run.sine_stimulus(measure.SINE_AMPLITUDE, measure.SINE_CYCLES,
                                              measure.SINE_CONVERSIONS, fast=False),
                    fast=False, folder=build, seed=1, noise=True)
    sndr = measure.sndr_db(codes, measure.SINE_CYCLES)
    values = (codes - np.mean(codes)) * np.hanning(codes.size)
    power = np.abs(np.fft.rfft(values)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    rate = 1.0 / run.conversion_period_s(False)
    freq = np.arange(power.size) * rate / codes.size
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(freq / 1e3, power_db, lw=0.6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz), one sample per conversion")
    axis.set_ylabel("power (dB, Hann window)")
    axis.set_title("0.45 V sine, %d conversions of 64 periods, SNDR %.1f dB (%s)"
                   % (codes.size, sndr, note), fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, "spectrum.png")


def noise_histogram(params, build, note):
    codes = run.run(params, run.dc_stimulus([0.0] * NOISE_CONVERSIONS), fast=False,
                    folder=build, seed=1, noise=True)
    offset = codes - np.median(codes)
    edges = np.arange(offset.min() - 0.5, offset.max() + 1.5)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(offset, bins=edges, rwidth=0.85)
    axis.set_xlabel("code about the median (1 code = 99.2 uV)")
    axis.set_ylabel("conversions")
    axis.set_title("%d conversions at 0 V, 64 periods, rms %.2f codes (%s)"
                   % (codes.size, np.std(codes), note), fontsize=9)
    save(figure, "noise_histogram.png")


# ------------------------------------------------------------------------
# transistor plot
# ------------------------------------------------------------------------
def wake(path, note):
    data = np.loadtxt(path)
    time = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.plot(time, data[:, 1] * 1e6, lw=0.8)
    top.set_ylabel("ib1 (uA)")
    bottom.plot(time, data[:, 3] * 1e3, lw=0.8, label="int1 output CM")
    bottom.plot(time, data[:, 5] * 1e3, lw=0.8, label="int2 output CM")
    bottom.plot(time, data[:, 7] * 1e3, lw=0.8, label="VCM")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us), PD released at 1 us")
    bottom.legend(fontsize=7)
    top.set_title("wake-up from power-down (%s)" % note, fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, "wakeup.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="model.params of a model bench run")
    parser.add_argument("--note", default="model", help="run named in the titles")
    parser.add_argument("--wake", help="wake_wave.txt of a wake bench run")
    parser.add_argument("--wake-note", default="schematic")
    parser.add_argument("--build", default=os.path.join(HERE, "..", "build", "model"))
    args = parser.parse_args()
    params = run.read_params(args.params)
    linearity(params, args.build, args.note)
    spectrum(params, args.build, args.note)
    noise_histogram(params, args.build, args.note)
    if args.wake:
        wake(args.wake, args.wake_note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
