#!/usr/bin/env python3
# ------------------------------------------------------------------------
# convert.py  transistor conversion and the model on one input
# ------------------------------------------------------------------------
"""One 16-period conversion of a DC input on the whole macro (convert.sp),
then the model on the same input at the same corner, fed by the block
benches that move a 16-period DC code: the int1 transfer of both paths and
the OTA gains. The flash thresholds, the x2 settling and the noise stay at
their designed values here, because the transistor run has no noise and the
loop shapes the other two away at DC (the model bench takes all three)."""

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import model_blocks                                   # noqa: E402
import spicedeck                                      # noqa: E402
import run                                            # noqa: E402

FIGURES = ["code", "code_err", "active_mw", "x1_peak_v", "pin_short_ua", "pin_short_avg_ua"]


def main():
    try:
        env = spicedeck.environment()
        vin = float(os.environ.get("SIGNOFF_VIN", "0"))
        vicm = float(os.environ.get("SIGNOFF_VICM", "0.55"))
        deck = spicedeck.compose(model_blocks.read(os.path.join(HERE, "convert.sp")), env,
                                 params={"vin": repr(vin), "vicm": repr(vicm)}, stdcells=True)
        log = spicedeck.run(deck, env, "convert", timeout=3300)
        found = spicedeck.figures(log, FIGURES, "convert.sp")
        if found["code"] != int(found["code"]) or not 0 <= found["code"] < 2 ** 14:
            raise spicedeck.BenchError("convert.sp code %g is no code" % found["code"])

        params = model_blocks.parameters(env, full=False)
        run.write_params(params, os.path.join(env["dir"], "model.params"))
        codes = run.run(params, run.dc_stimulus([vin]), fast=True,
                        folder=os.path.join(env["dir"], "model_build"), noise=False)
    except (spicedeck.BenchError, OSError, ValueError, RuntimeError,
            subprocess.SubprocessError) as problem:
        return spicedeck.fail(problem)

    for name in FIGURES:
        print("%s = %.6g" % (name, found[name]))
    print("model_code = %d" % codes[0])
    print("agree_codes = %d" % abs(int(codes[0]) - int(found["code"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
