# ------------------------------------------------------------------------
# test_noise.py  checks of the noise estimate arithmetic
# ------------------------------------------------------------------------
import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

NETLIST = """
.subckt cmfb_sc outp outn cmc vcm vbc p1 p1b p2 p2b pd vdda vssa
xcsp   outp  cmc   cap_cmim w=8.11u l=8.11u
xcrp   rop   rcp   cap_cmim w=8.11u l=8.11u
.ends cmfb_sc
.subckt int1 vdda vssa
xci1p  sump  x1p   cap_cmim w=100u l=100u
xcinp1 tp    bp    cap_cmim w=10u l=10u
xcinp2 tp    bp    cap_cmim w=10u l=10u
xcup1  tp    dp    cap_cmim w=20u l=20u
xmsw   tp    g     vcm   vssa  sg13_lv_nmos w=2u l=0.13u
.ends int1
"""


# ------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------
def test_ktc_matches_hand_value():
    # 105 C, Cin 0.5 pF, Cu 0.8 pF: kT/Cin * 1.2 * 0.021 = (16.22 uV)^2
    value = noise.ktc_variance(105.0, 0.5e-12, 0.8e-12)
    assert math.sqrt(value) == pytest.approx(16.221e-6, rel=2e-3)


def test_caps_read_by_node_pair():
    caps = noise.int1_caps(NETLIST, 1.5e-15)
    assert caps["cin"] == pytest.approx(2 * 150e-15, rel=1e-3)
    assert caps["cu"] == pytest.approx(600e-15, rel=1e-3)
    assert caps["ci"] == pytest.approx(15e-12, rel=1e-3)
    assert caps["ccm"] == pytest.approx(2 * 98.66e-15, rel=1e-3)


def test_split_of_white_and_flicker():
    freq = np.logspace(1, 10, 1801)
    white, corner = 1e-16, 1e-12
    density = np.sqrt(white + corner / freq)
    thermal, flicker = noise.split_noise(freq, density, f_white=1e7)
    flicker_expect = corner * (math.log(1e7 / 10) - (1e7 - 10) / 1e7)
    assert flicker == pytest.approx(flicker_expect, rel=0.02)
    assert thermal == pytest.approx(white * 1e10, rel=1e-3)


def test_white_and_flicker_are_referred_differently():
    cin, cu = 0.5e-12, 0.8e-12
    white_only = noise.ota_variance(1.0, 0.0, cin, cu)
    flicker_only = noise.ota_variance(0.0, 1.0, cin, cu)
    assert white_only == pytest.approx((7 * 2.6 ** 2 + 1) / 64 * 0.021, rel=1e-6)
    assert flicker_only == pytest.approx(2.4 ** 2 * 0.021, rel=1e-6)
    assert flicker_only > 5 * white_only


def test_corner_cap_area_from_the_selected_section(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".lib cap_typ\n.param cap_carea = 1.5E-15\n.endl cap_typ\n"
                       ".lib cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.endl cap_bcs\n")
    header = ".lib %s cap_bcs\n" % library
    assert noise.corner_cap_area(header) == pytest.approx(1.35e-15)
    header = ".lib %s cap_typ\n" % library
    assert noise.corner_cap_area(header) == pytest.approx(1.5e-15)


# ------------------------------------------------------------------------
# missing or garbled input
# ------------------------------------------------------------------------
def test_missing_int1_fails():
    with pytest.raises(ValueError):
        noise.int1_caps(NETLIST.replace("int1", "int9"))


def test_missing_dac_cap_fails():
    with pytest.raises(ValueError):
        noise.int1_caps(NETLIST.replace("xcup1  tp    dp", "xcup1  tp    dq"))


def test_garbled_spectrum_fails():
    freq = np.logspace(1, 10, 50)
    with pytest.raises(ValueError):
        noise.split_noise(freq[::-1], np.ones(50))
    with pytest.raises(ValueError):
        noise.split_noise(freq, np.full(50, np.nan))
    with pytest.raises(ValueError):
        noise.split_noise(freq[:2], np.ones(2))
    with pytest.raises(ValueError):
        noise.split_noise(np.logspace(1, 5, 50), np.ones(50))


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("garbled\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(empty)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        noise.read_figures("sum_variance = 1e-8\n", ["sum_variance", "rppd_variance"])
    assert noise.read_figures("rppd_variance = 2.5E-09\n", ["rppd_variance"]) == {
        "rppd_variance": 2.5e-9}
