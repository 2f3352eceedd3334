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
CIN, CU = 0.5e-12, 0.8e-12
GAIN = 1 + CU / CIN                 # top voltage to input at DC
SUM_SQUARES_64 = 254 / 12096        # M/G^2 = 2(2N - 1)/(3N(N - 1)) at N = 64


def test_ktc_matches_hand_value():
    # 105 C: kT/Cin * (1/2 + 8 Cu/(16 Cin)) * M/G^2 = 1.0442e-8 * 1.3 * 0.021
    value = noise.ktc_variance(105.0, CIN, CU)
    assert math.sqrt(value) == pytest.approx(16.883e-6, rel=1e-3)


def test_ktc_counts_dac_in_every_sub_period():
    eight = noise.ktc_variance(27.0, CIN, CU)
    seven = noise.ktc_variance(27.0, CIN, CU, dac_samples=7)
    assert eight / seven == pytest.approx((0.5 + 0.8) / (0.5 + 0.7), rel=1e-9)


def test_caps_read_by_node_pair():
    # area at 1.5 fF/um2 plus edge at 40 aF/um (8.11 um square: 98.66 + 1.30 fF)
    caps = noise.int1_caps(NETLIST, 1.5e-15)
    assert caps["cin"] == pytest.approx(2 * 151.6e-15, rel=1e-3)
    assert caps["cu"] == pytest.approx(603.2e-15, rel=1e-3)
    assert caps["ci"] == pytest.approx(15.016e-12, rel=1e-4)
    assert caps["ccm"] == pytest.approx(2 * 99.96e-15, rel=1e-3)


def test_split_of_white_and_flicker():
    freq = np.logspace(1, 10, 1801)
    white, corner = 1e-16, 1e-12
    density = np.sqrt(white + corner / freq)
    thermal, flicker = noise.split_noise(freq, density, f_white=1e7)
    flicker_expect = corner * (math.log(1e7 / 10) - (1e7 - 10) / 1e7)
    assert flicker == pytest.approx(flicker_expect, rel=0.02)
    assert thermal == pytest.approx(white * 1e10, rel=1e-3)


# ------------------------------------------------------------------------
# conversion weighting
# ------------------------------------------------------------------------
def test_period_weights_are_triangular():
    weights = noise.period_weights(64)
    assert weights.sum() == pytest.approx(1.0, rel=1e-12)
    assert weights[0] == pytest.approx(63 / 2016)
    assert weights[1] == pytest.approx(62 / 2016)
    assert weights[-1] == 0
    assert np.sum(weights ** 2) == pytest.approx(SUM_SQUARES_64, rel=1e-9)
    assert np.sum(noise.period_weights(16) ** 2) == pytest.approx(62 / 720, rel=1e-9)


def test_response_at_dc_and_at_the_period_rate():
    weights = noise.top_weights(CIN, CU)
    values = noise.response([0.0, 1e6, 3e6, 8e6, 16e6], weights)
    assert values[0] == pytest.approx(GAIN ** 2, rel=1e-9)
    # eight equal sub-periods null every multiple of 1 MHz but those of 8 MHz
    assert values[1] < 1e-20 and values[2] < 1e-20
    assert values[3] == pytest.approx(GAIN ** 2, rel=1e-9)
    assert values[4] == pytest.approx(GAIN ** 2, rel=1e-9)


def test_white_spectrum():
    # white noise averages: sum of squared weights = GAIN^2/8 * M/G^2
    freq = np.logspace(1, 10, 181)
    weights = noise.top_weights(CIN, CU)
    value = noise.weighted_variance(freq, np.full(freq.size, 1e-16), weights)
    expect = 1e-16 * GAIN ** 2 / 8 * SUM_SQUARES_64 * (1e10 - 10)
    assert value == pytest.approx(expect, rel=1e-4)


def test_flicker_below_the_conversion_rate_passes_whole():
    # 1/f from 10 Hz to 100 Hz, far below 1/T_conv = 15.6 kHz: the weights
    # add up to GAIN, so the variance is K ln 10 GAIN^2, 48x the white weight
    freq = np.logspace(1, 2, 201)
    weights = noise.top_weights(CIN, CU)
    value = noise.weighted_variance(freq, 1e-12 / freq, weights)
    assert value == pytest.approx(1e-12 * math.log(10) * GAIN ** 2, rel=1e-3)


def test_flicker_far_above_the_sub_period_rate_averages():
    freq = np.logspace(8, 9, 201)
    weights = noise.top_weights(CIN, CU)
    value = noise.weighted_variance(freq, 1e-12 / freq, weights)
    expect = 1e-12 * math.log(10) * GAIN ** 2 / 8 * SUM_SQUARES_64
    assert value == pytest.approx(expect, rel=1e-3)


@pytest.mark.parametrize("band", [(10.0, 1e6), (10.0, 1e9), (1e3, 3e7)])
def test_flicker_across_every_band_against_the_time_domain(band):
    # the same variance from the autocorrelation of 1/f noise,
    # K (Ci(2 pi f2 tau) - Ci(2 pi f1 tau)), summed over every pair of samples
    from scipy import special
    low, high = band
    weights = noise.top_weights(CIN, CU, periods=16)
    index = np.arange(weights.size)
    tau = np.abs(index[:, None] - index[None, :]) * noise.SUB_PERIOD
    correlation = np.full(tau.shape, math.log(high / low))
    apart = tau > 0
    correlation[apart] = (special.sici(2 * np.pi * high * tau[apart])[1]
                          - special.sici(2 * np.pi * low * tau[apart])[1])
    expect = 1e-12 * weights @ correlation @ weights
    freq = np.geomspace(low, high, 2001)
    value = noise.weighted_variance(freq, 1e-12 / freq, weights)
    assert value == pytest.approx(expect, rel=1e-4)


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


def test_garbled_weighting_input_fails():
    freq = np.logspace(1, 10, 50)
    weights = noise.top_weights(CIN, CU)
    with pytest.raises(ValueError):
        noise.weighted_variance(freq[::-1], np.ones(50), weights)
    with pytest.raises(ValueError):
        noise.weighted_variance(freq, np.full(50, np.inf), weights)
    with pytest.raises(ValueError):
        noise.weighted_variance(freq, -np.ones(50), weights)
    with pytest.raises(ValueError):
        noise.weighted_variance(freq, np.ones(49), weights)
    with pytest.raises(ValueError):
        noise.weighted_variance(np.linspace(0, 1e6, 50), np.ones(50), weights)
    with pytest.raises(ValueError):
        noise.period_weights(1)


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
