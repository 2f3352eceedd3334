# ---------------------------------------------------------------------------
# run.py  build and run the Verilator model testbench
# ---------------------------------------------------------------------------
import fcntl
import hashlib
import math
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "adc_logic.sv"] + [
    ROOT / "model" / name
    for name in ("model_text.sv", "int1.sv", "int2.sv", "flash.sv", "tmadc_model.sv", "model_tb.sv")
]
BUILD_SCRIPT = ROOT / "model" / "build.sh"
DEFAULT_BUILD = ROOT / "build" / "model"

CLOCK_HZ = 8e6

# Back to back with REQ held high, a conversion is N periods of 8 cycles plus
# DONE, HOLD and the 8 RESET cycles.
OVERHEAD_CYCLES = 10

PARAM_NAMES = (
    ["vref_v", "vref_drop_v", "cin_f", "cu_f", "ci1_f", "cp1_f"]
    + ["ota1_gain_%d" % k for k in range(9)]
    + ["ota1_tau_s", "ota1_slew_vps", "phase1_s", "phase2_s", "ota1_vos_v",
       "in_settle_err", "dac_settle_err"]
    + ["samp_q%d" % k for k in range(4)]
    + ["noise_v", "c21_f", "ci2_f"]
    + ["cd2_%d_f" % k for k in range(7)]
    + ["ota2_gain", "ota2_settle_err", "ota2_vos_v"]
    + ["flash_th_%d_v" % k for k in range(7)]
)


def periods(fast):
    return 16 if fast else 64


def conversion_period_s(fast):
    return (8 * periods(fast) + OVERHEAD_CYCLES) / CLOCK_HZ


# ---------------------------------------------------------------------------
# parameter files
# ---------------------------------------------------------------------------
def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError("%s line %d unreadable: %r" % (path, number, line))
            params[fields[0]] = float(fields[1])
    check_params(params)
    return params


def check_params(params):
    unknown = sorted(set(params) - set(PARAM_NAMES))
    missing = [name for name in PARAM_NAMES if name not in params]
    if unknown or missing:
        raise ValueError("parameters unknown %s, missing %s" % (unknown, missing))
    for name, value in params.items():
        if not math.isfinite(float(value)):
            raise ValueError("parameter %s is %r" % (name, value))


def write_params(params, path):
    check_params(params)
    with open(path, "w") as handle:
        for name in PARAM_NAMES:
            handle.write("%-16s %.12g\n" % (name, float(params[name])))


# ---------------------------------------------------------------------------
# stimulus files
# ---------------------------------------------------------------------------
def dc_stimulus(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("dc stimulus needs a non-empty list of finite levels")
    return "dc\n" + "".join("%.12g\n" % level for level in levels), levels.size


def sine_stimulus(amplitude, cycles, conversions, fast, offset=0.0):
    """Coherent sine, an integer number of cycles in the record.

    The frequency is cycles / (conversions * T), with T the back-to-back
    conversion period, which the run checks against the testbench.
    """
    if conversions < 2 or not 0 < cycles < conversions / 2:
        raise ValueError("cycles must lie between 0 and half the conversions")
    if math.gcd(int(cycles), int(conversions)) != 1:
        raise ValueError("cycles and conversions must be coprime")
    frequency = cycles / (conversions * conversion_period_s(fast))
    text = "sine\namplitude %.12g\nfrequency %.15g\noffset %.12g\nconversions %d\n" % (
        amplitude, frequency, offset, conversions)
    return text, conversions


# ---------------------------------------------------------------------------
# build and run
# ---------------------------------------------------------------------------
def build(folder=DEFAULT_BUILD):
    """Build once, and again only when the sources differ from the last build.

    A lock keeps parallel runs that share the folder from building over each
    other.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb"
    stamp = folder / "sources.sha256"
    digest = hashlib.sha256()
    for path in SOURCES + [BUILD_SCRIPT]:
        digest.update(path.read_bytes())
    digest = digest.hexdigest()

    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.exists() and stamp.exists() and stamp.read_text() == digest:
            return binary
        done = subprocess.run(["bash", str(BUILD_SCRIPT), str(folder)],
                              capture_output=True, text=True, timeout=900)
        if done.returncode != 0 or not binary.exists():
            raise RuntimeError("model build failed:\n%s\n%s" % (done.stdout[-4000:], done.stderr[-4000:]))
        stamp.write_text(digest)
    return binary


def run(params, stimulus, fast, folder=DEFAULT_BUILD, seed=1, noise=True, timeout=900):
    """Run the testbench on a stimulus from dc_stimulus or sine_stimulus, return the codes."""
    text, conversions = stimulus
    binary = build(folder)
    with tempfile.TemporaryDirectory(prefix="tmadc_model_") as work:
        work = Path(work)
        params_path = work / "model.params"
        stim_path = work / "stimulus.txt"
        codes_path = work / "codes.txt"
        write_params(params, params_path)
        stim_path.write_text(text)
        command = [str(binary), "+params=%s" % params_path, "+stim=%s" % stim_path,
                   "+codes=%s" % codes_path, "+fast=%d" % (1 if fast else 0),
                   "+seed=%d" % seed, "+noise=%d" % (1 if noise else 0)]
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=work)
        if done.returncode != 0:
            raise RuntimeError("model run failed:\n%s\n%s" % (done.stdout[-4000:], done.stderr[-4000:]))

        found = re.search(r"model_tb: (\d+) conversions, period ([0-9.]+) ns", done.stdout)
        if not found or int(found.group(1)) != conversions:
            raise RuntimeError("model run ended without its summary:\n%s" % done.stdout[-4000:])
        period_ns = float(found.group(2))
        if conversions > 1 and abs(period_ns - conversion_period_s(fast) * 1e9) > 1e-3:
            raise RuntimeError("conversion period %.1f ns, expected %.1f ns"
                               % (period_ns, conversion_period_s(fast) * 1e9))

        codes = np.array([int(line) for line in codes_path.read_text().split()], dtype=int)
    if codes.size != conversions:
        raise RuntimeError("%d codes for %d conversions" % (codes.size, conversions))
    return codes
