# ------------------------------------------------------------------------
# model_blocks.py  model parameters from block benches at one corner
# ------------------------------------------------------------------------
"""Each figure of the model's parameter file comes from a block bench run
here at the bench's own corner, on the netlist that signoff hands over (the
extracted int1 once drawn). Nothing is cached between benches.

  model_ota.sp   ota1 and ota2 gain over the output swing, VREF static load
  model_int1.sp  int1 transfer of each input level and DAC1 sign, phi1
                 settling of both paths, phi2 time constant and slew
  flash.sp       the seven thresholds (its first two passes)
  ota2_loop.sp   x2 settling after the six transfer windows
  noise.py       input-referred noise of a 64-period conversion
"""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise                                          # noqa: E402
import spicedeck                                      # noqa: E402
from spicedeck import BenchError                      # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))

SUB_PERIOD = 125e-9
PERIOD = 8 * SUB_PERIOD
INJECTIONS = 7
VREF_SOURCE_OHM = 200.0
# summing-node wiring and input-pair gate, an estimate for the finite-gain terms only
CP1_F = 0.2e-12

# model_int1.sp sequence: two warm-up sub-periods, each input level held for
# two sub-periods (the second measured), one injection of each sign at 0 V,
# then the worst step
INPUT_LEVELS = [0.45, -0.45, 0.35, -0.35, 0.25, -0.25, 0.15, -0.15, 0.05, -0.05, 0.0]
MEASURED = [3 + 2 * k for k in range(len(INPUT_LEVELS))]
DAC_PLUS, DAC_MINUS = 24, 25
SUB_PERIODS = 27

# phases of the model, as drawn by phasegen at 8 MHz
PHASE1_S = 56.5e-9
PHASE2_S = 56.5e-9


def read(path):
    with open(path) as handle:
        return handle.read()


# ------------------------------------------------------------------------
# capacitors of the schematic cells
# ------------------------------------------------------------------------
def design_caps(header):
    """Cin, Cu and CI1 of int1, C21, CI2 and DAC2 of int2, at the corner's
    cap_cmim density. The extracted int1 holds the same (LVS-matched) caps
    under extracted names, so they are read from the schematic."""
    area = noise.corner_cap_area(header)
    caps = noise.int1_caps(read(os.path.join(BENCHES, "..", "cells", "int1.spice"))
                           + read(os.path.join(BENCHES, "..", "cells", "cmfb_sc.spice")), area)
    body = noise.subckt_body(read(os.path.join(BENCHES, "..", "cells", "int2.spice")), "int2")
    int2 = noise.cmim_caps(body, area)
    c21 = int2[("bp", "tp")]
    ci2 = int2[("sump", "x2p")]
    dac2 = [int2[("dacp%d" % k, "tp")] for k in range(7)]
    return {"cin": caps["cin"], "cu": caps["cu"], "ci1": caps["ci"],
            "c21": c21, "ci2": ci2, "dac2": dac2}


# ------------------------------------------------------------------------
# block benches
# ------------------------------------------------------------------------
def ota_gains(env):
    log = spicedeck.run(spicedeck.compose(read(os.path.join(BENCHES, "model_ota.sp")), env),
                        env, "model_ota")
    names = ["ota1_gain_%d" % k for k in range(9)]
    names += ["ota2_gain", "ota1_vos_v", "ota2_vos_v", "vref_static_v"]
    found = spicedeck.figures(log, names, "model_ota")
    # A gain under one is no amplifier at all, which the model cannot hold;
    # a low one is a figure the model carries into SNDR and INL.
    for name in names[:10]:
        if not 1.0 < found[name] < 1e7:
            raise BenchError("model_ota: %s = %g is no OTA gain" % (name, found[name]))
    return found


def int1_transfer(env):
    log = spicedeck.run(spicedeck.compose(read(os.path.join(BENCHES, "model_int1.sp")), env),
                        env, "model_int1")
    names = ["x1_start"] + ["x1_end_%d" % s for s in range(SUB_PERIODS)]
    names += ["in_settle_err", "dac_settle_err", "vref_local_v", "ota1_tau_s", "ota1_slew_vps"]
    return spicedeck.figures(log, names, "model_int1")


def flash_thresholds(env):
    """The flash bench up to its third pass (decision time), which the
    model does not use."""
    body = read(os.path.join(BENCHES, "flash.sp"))
    cut = body.index("* ---- pass 3")
    body = body[:cut] + ".endc\n.end\n"
    log = spicedeck.run(spicedeck.compose(body, env), env, "model_flash")
    errors = {}
    for index, value in re.findall(r"^comparator (\d) threshold error (\S+) mV", log, re.M):
        errors[int(index)] = float(value)
    if sorted(errors) != list(range(7)) or any(abs(e) > 50 for e in errors.values()):
        raise BenchError("model_flash: thresholds not found, %s" % errors)
    return [-0.3 + 0.1 * k + 1e-3 * errors[k] for k in range(7)]


def ota2_settling(env):
    log = spicedeck.run(spicedeck.compose(read(os.path.join(BENCHES, "ota2_loop.sp")), env),
                        env, "model_ota2")
    found = spicedeck.figures(log, ["settle_err_pct", "x2_step_mv"], "model_ota2")
    if not 100 < abs(found["x2_step_mv"]) < 1000:
        raise BenchError("model_ota2: x2 step of %g mV" % found["x2_step_mv"])
    return found["settle_err_pct"] / 100.0


def conversion_noise(env):
    folder = os.path.join(env["dir"], "model_noise")
    os.makedirs(folder, exist_ok=True)
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "noise.py")],
                          capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    with open(os.path.join(folder, "noise.out"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError("noise.py failed, see %s" % folder)
    return spicedeck.figures(done.stdout, ["vn_uv"], "noise.py")["vn_uv"] * 1e-6


# ------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------
def transfer_fit(transfer, caps, gain0, vref):
    """Effective Cin and Cu and the sampling polynomial from the x1 steps.

    Each step holds the charge over CI1 less the finite-gain loss of the
    real OTA, which the model applies itself, so that loss is divided out
    first. The input steps against the source level give a cubic; its slope
    sets Cin, the rest is the input-referred sampling error."""
    ends = [transfer["x1_end_%d" % s] for s in range(SUB_PERIODS)]
    steps = np.diff([transfer["x1_start"]] + ends)
    loss = 1.0 - (caps["ci1"] + CP1_F + caps["cin"] + caps["cu"]) / (caps["ci1"] * gain0)

    sampled = steps[MEASURED] / loss * caps["ci1"] / caps["cin"]
    c3, c2, c1, c0 = np.polyfit(INPUT_LEVELS, sampled, 3)
    dac_step = 0.5 * (steps[DAC_PLUS] - steps[DAC_MINUS]) / loss
    settle_in = transfer["in_settle_err"]
    settle_dac = transfer["dac_settle_err"]
    cin = c1 * caps["cin"] / (1.0 - settle_in)
    cu = dac_step * caps["ci1"] / (transfer["vref_local_v"] * (1.0 - settle_dac))
    for name, value, design in (("Cin", cin, caps["cin"]), ("Cu", cu, caps["cu"])):
        if not 0.9 < value / design < 1.1:
            raise BenchError("model_int1: effective %s %.4g F against %.4g F" % (name, value, design))
    return {"cin_f": cin, "cu_f": cu,
            "samp_q0": c0 / c1, "samp_q1": 0.0, "samp_q2": c2 / c1, "samp_q3": c3 / c1,
            "in_settle_err": settle_in, "dac_settle_err": settle_dac}


def reference_drop(static_v, caps, vref):
    """The divider and ladder load from the operating point, plus the mean
    charge of both DACs: each injection lifts one bottom plate from the
    shorted level (VREF/2) to VREF, seven times a period for DAC1 and once
    for each of the seven DAC2 pairs."""
    charge = INJECTIONS * caps["cu"] * vref / 2 + sum(caps["dac2"]) * vref / 2
    return static_v + VREF_SOURCE_OHM * charge / PERIOD


def parameters(env, full=True):
    """Parameter dict and the block figures it came from. Without full, the
    flash, ota2 settling and noise stay at their designed values (ideal
    thresholds, settled x2, no noise)."""
    vref = float(os.environ.get("SIGNOFF_VREF", "0.5"))
    caps = design_caps(read(env["header"]))
    ota = ota_gains(env)
    transfer = int1_transfer(env)
    params = {"vref_v": vref,
              "vref_drop_v": reference_drop(ota["vref_static_v"], caps, vref),
              "ci1_f": caps["ci1"], "cp1_f": CP1_F,
              "ota1_tau_s": transfer["ota1_tau_s"], "ota1_slew_vps": transfer["ota1_slew_vps"],
              "phase1_s": PHASE1_S, "phase2_s": PHASE2_S,
              "ota1_vos_v": ota["ota1_vos_v"],
              "noise_v": 0.0,
              "c21_f": caps["c21"], "ci2_f": caps["ci2"],
              "ota2_gain": ota["ota2_gain"], "ota2_settle_err": 0.0,
              "ota2_vos_v": ota["ota2_vos_v"]}
    for k in range(9):
        params["ota1_gain_%d" % k] = ota["ota1_gain_%d" % k]
    for k in range(7):
        params["cd2_%d_f" % k] = caps["dac2"][k]
        params["flash_th_%d_v" % k] = -0.3 + 0.1 * k
    params.update(transfer_fit(transfer, caps, ota["ota1_gain_0"], vref))
    if full:
        for k, level in enumerate(flash_thresholds(env)):
            params["flash_th_%d_v" % k] = level
        params["ota2_settle_err"] = ota2_settling(env)
        params["noise_v"] = conversion_noise(env)
    if not 0 < params["ota1_tau_s"] < 20e-9 or params["ota1_slew_vps"] <= 0:
        raise BenchError("model_int1: tau %g s, slew %g V/s" % (params["ota1_tau_s"],
                                                                 params["ota1_slew_vps"]))
    return params
