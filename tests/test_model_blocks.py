# ---------------------------------------------------------------------------
# test_model_blocks.py  model parameters from block figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks                                   # noqa: E402
import spicedeck                                      # noqa: E402

CAPS = {"cin": 0.5e-12, "cu": 0.8e-12, "ci1": 15e-12, "c21": 1.875e-12, "ci2": 1e-12,
        "dac2": [0.2e-12] * 7}
GAIN = 700.0
VREF = 0.497


def transfer(cin=0.5e-12, cu=0.8e-12, q=(0.0, 0.0, 0.0, 0.0), settle_in=0.0, settle_dac=0.0):
    """x1 at the end of every sub-period of model_int1.sp for known caps."""
    loss = 1.0 - (CAPS["ci1"] + model_blocks.CP1_F + CAPS["cin"] + CAPS["cu"]) / (CAPS["ci1"] * GAIN)
    steps = [0.0, 0.0]
    for v in model_blocks.INPUT_LEVELS:
        sampled = (v + q[0] + q[1] * v + q[2] * v ** 2 + q[3] * v ** 3) * (1 - settle_in)
        steps += [cin * sampled / CAPS["ci1"] * loss] * 2
    dac = cu * VREF * (1 - settle_dac) / CAPS["ci1"] * loss
    steps += [dac, -dac, 0.04]
    ends = np.cumsum(steps) + 1e-4
    found = {"x1_start": 1e-4, "in_settle_err": settle_in, "dac_settle_err": settle_dac,
             "vref_local_v": VREF}
    for s, value in enumerate(ends):
        found["x1_end_%d" % s] = value
    return found


def test_ideal_steps_give_design_caps():
    fit = model_blocks.transfer_fit(transfer(), CAPS, GAIN, 0.5)
    assert fit["cin_f"] == pytest.approx(0.5e-12, rel=1e-6)
    assert fit["cu_f"] == pytest.approx(0.8e-12, rel=1e-6)
    for k in (0, 2, 3):
        assert abs(fit["samp_q%d" % k]) < 1e-9


def test_known_bow_and_offset_with_sign():
    q = (0.4e-3, 0.0, -2e-3, 5e-3)
    fit = model_blocks.transfer_fit(transfer(q=q), CAPS, GAIN, 0.5)
    assert fit["samp_q0"] == pytest.approx(0.4e-3, rel=1e-3)
    assert fit["samp_q2"] == pytest.approx(-2e-3, rel=1e-3)
    assert fit["samp_q3"] == pytest.approx(5e-3, rel=1e-3)


def test_cap_ratio_and_settling_are_separated():
    fit = model_blocks.transfer_fit(transfer(cin=0.51e-12, cu=0.79e-12, settle_in=0.002,
                                             settle_dac=0.004), CAPS, GAIN, 0.5)
    assert fit["cin_f"] == pytest.approx(0.51e-12, rel=1e-6)
    assert fit["cu_f"] == pytest.approx(0.79e-12, rel=1e-6)
    assert fit["in_settle_err"] == 0.002
    assert fit["dac_settle_err"] == 0.004


def test_swapped_dac_signs_fail():
    found = transfer()
    found["x1_end_24"], found["x1_end_25"] = found["x1_end_25"], found["x1_end_24"] + 0.0
    with pytest.raises(spicedeck.BenchError):
        model_blocks.transfer_fit(found, CAPS, GAIN, 0.5)


def test_halved_input_step_fails():
    with pytest.raises(spicedeck.BenchError):
        model_blocks.transfer_fit(transfer(cin=0.25e-12), CAPS, GAIN, 0.5)


def test_reference_drop_counts_both_dacs():
    drop = model_blocks.reference_drop(3e-3, CAPS, 0.5)
    charge = 7 * 0.8e-12 * 0.25 + 7 * 0.2e-12 * 0.25
    assert drop == pytest.approx(3e-3 + 200 * charge / 1e-6, rel=1e-9)
    assert drop > model_blocks.reference_drop(1.5e-3, CAPS, 0.5)


# ---------------------------------------------------------------------------
# figures in a log
# ---------------------------------------------------------------------------
def test_figures_read_echo_lines_only():
    log = "xa                  =  1.0e-01 at= 2e-06\nota1_tau_s = 6.7E-09\nx = 2\n"
    assert spicedeck.figures(log, ["ota1_tau_s"]) == {"ota1_tau_s": 6.7e-9}


@pytest.mark.parametrize("log", ["", "ota1_tau_s = \n", "ota1_tau_s = nan\n", "other = 1\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(spicedeck.BenchError):
        spicedeck.figures(log, ["ota1_tau_s"])


def test_compose_drops_listed_cells_and_resolves_the_rest(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota1 a b\n.ends\n")
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    env = {"header": str(header), "netlist": str(netlist)}
    body = "title\n.include ../cells/ota1.spice\n.include ../cells/int2.spice\n.param vin=0\nx $ROOT\n"
    deck = spicedeck.compose(body, env, params={"vin": "0.2"})
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert ".include %s" % header in lines and ".include %s" % netlist in lines
    assert not any("ota1.spice" in line for line in lines)
    assert ".subckt int2" in deck and ".include %s/cells/int2.spice" % spicedeck.ROOT not in lines
    assert ".param vin=0.2" in lines and ".param vin=0" not in lines
    assert "x %s" % spicedeck.ROOT in lines
