#!/usr/bin/env python3
# ------------------------------------------------------------------------
# model.py  real-number model fed by block benches
# ------------------------------------------------------------------------
"""Runs the block benches at the corner signoff gives, writes the model's
parameter file from them, and runs the Verilator model for SNDR, INL and
the other figures of the datasheet."""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import model_blocks                                   # noqa: E402
import spicedeck                                      # noqa: E402
import measure                                        # noqa: E402
import run                                            # noqa: E402

SEED = 1

# block figures printed beside the model's own
SHOWN = ["cin_f", "cu_f", "ota1_gain_0", "ota1_gain_8", "ota1_tau_s", "ota1_slew_vps",
         "in_settle_err", "dac_settle_err", "vref_drop_v", "samp_q0", "samp_q2", "samp_q3",
         "ota2_gain", "ota2_settle_err", "noise_v"]


def main():
    try:
        env = spicedeck.environment()
        params = model_blocks.parameters(env, full=True)
        run.write_params(params, os.path.join(env["dir"], "model.params"))
        figures = measure.model_figures(params, folder=os.path.join(env["dir"], "model_build"),
                                        seed=SEED)
    except (spicedeck.BenchError, OSError, ValueError, RuntimeError,
            subprocess.SubprocessError) as problem:
        return spicedeck.fail(problem)

    for name in SHOWN:
        print("%s = %.6g" % (name, params[name]))
    for k in range(7):
        print("flash_th_%d_mv = %.4g" % (k, 1e3 * params["flash_th_%d_v" % k]))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
