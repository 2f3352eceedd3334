# ------------------------------------------------------------------------
# test_offset_phi2_measure.py  known answers for the offset_phi2 measure
# ------------------------------------------------------------------------
# benches/offset_phi2.sp runs here whole around an ideal first integrator
# (ideal switches, a high-gain OTA with a planted input offset, the
# designed caps and 80 fF of top-plate wiring), so the summing nodes sit
# at the planted offset and the input-referred figure is 2.76 times it.
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "offset_phi2.sp").read_text()
RATIO = 1.38 / 0.5
FAILED = 1000


def integrator(offset=0.0, gain=1e4, ci1="15p", topi="topi", sump="sump"):
    # The OTA's inputs are sumn (positive) and sump (negative) as in int1,
    # so in feedback sump - sumn settles at the planted offset.
    return f"""
.subckt int1 vdda vssa vinp vinn vref vcm x1p x1n pd ib1 vbc p1 p1b p2 p2b
+ tops tops_b bots bots_b topi topi_b boti boti_b dacp dacp_b dacn dacn_b
+ dacs dacs_b rst rst_b
.model ideal sw vt=0.6 vh=0 ron=100 roff=1e12
bop   x1p 0 v='v(vcm) + 0.5*{gain}*(v(sumn)-v({sump})+{offset})'
bon   x1n 0 v='v(vcm) - 0.5*{gain}*(v(sumn)-v({sump})+{offset})'
cip   {sump} x1p {ci1}
cin   sumn x1n {ci1}
cpp   {sump} 0 0.3p
cpn   sumn 0 0.3p
srp   x1p {sump} rst 0 ideal
srn   x1n sumn rst 0 ideal
stsp  tp vcm tops 0 ideal
stsn  tn vcm tops 0 ideal
stip  tp {sump} {topi} 0 ideal
stin  tn sumn {topi} 0 ideal
cwp   tp 0 80f
cwn   tn 0 80f
cinp  tp bp 0.5p
cinn  tn bn 0.5p
sbp   vinp bp bots 0 ideal
sbn   vinn bn bots 0 ideal
sbi   bp bn boti 0 ideal
cup   tp dp 0.8p
cun   tn dn 0.8p
sdvp  dp 0 dacp 0 ideal
sdvn  dn 0 dacn 0 ideal
sdrp  vref dp dacn 0 ideal
sdrn  vref dn dacp 0 ideal
sds   dp dn dacs 0 ideal
vnc   nc 0 0
.ends int1
"""


SUPPORT = """
.param vdd=1.2 vref=0.5
.subckt vcm vref vssa en vcm
bv vcm 0 v='0.7*v(vref)'
.ends vcm
.subckt bias vdda vssa pd ib1 ib2 vbc
rb1 ib1 0 100k
rb2 ib2 0 100k
rbc vbc 0 100k
.ends bias
.subckt sg13_lv_pmos d g s b w=1u l=1u
r d s 1meg
.ends sg13_lv_pmos
"""


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not installed, so the measure cannot be checked"
    return path


def run(ngspice, tmp_path, stand_in):
    body = "\n".join(line for line in DECK.splitlines()[1:] if not line.startswith(".include"))
    path = tmp_path / "offset_phi2.sp"
    path.write_text("offset_phi2 measure test\n" + SUPPORT + stand_in + body + "\n")
    out = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", out.stdout, re.M)}
    return figures, out.stdout + out.stderr


def test_planted_offset(ngspice, tmp_path):
    figures, log = run(ngspice, tmp_path, integrator(offset=1e-3))
    assert figures["sum_offset_mv"] == pytest.approx(1.0, rel=0.01), log
    assert figures["offset_mv"] == pytest.approx(RATIO, rel=0.01), log
    assert figures["step_up_mv"] == pytest.approx(6.667 + 0.092, rel=0.01), log
    assert figures["step_down_mv"] == pytest.approx(-6.667 + 0.092, rel=0.01), log


def test_negative_offset_twice_as_large(ngspice, tmp_path):
    figures, log = run(ngspice, tmp_path, integrator(offset=-2e-3))
    assert figures["offset_mv"] == pytest.approx(-2 * RATIO, rel=0.01), log


def test_sign_agrees_with_the_drift(ngspice, tmp_path):
    # With ideal switches the net charge of the two transfers is the top
    # plate's alone, so the input that gives the same drift is the figure.
    figures, log = run(ngspice, tmp_path, integrator(offset=1.5e-3))
    assert figures["drift_offset_mv"] == pytest.approx(figures["offset_mv"], rel=0.03), log
    assert figures["offset_mv"] > 0


@pytest.mark.parametrize("stand_in", [
    # dead OTA: CI1 takes most of the charge by sharing alone
    integrator(offset=1e-3, gain=0),
    # low gain: the summing node moves with x1
    integrator(offset=1e-3, gain=5),
    # CI1 twice its design halves the step
    integrator(offset=1e-3, ci1="30p"),
    # tops never reach the summing node
    integrator(offset=1e-3, topi="nc"),
], ids=["dead_ota", "low_gain", "double_ci1", "no_transfer"])
def test_integrator_that_does_not_integrate_fails(ngspice, tmp_path, stand_in):
    figures, log = run(ngspice, tmp_path, stand_in)
    assert figures.get("offset_mv", FAILED) >= FAILED, log


def test_missing_probe_fails(ngspice, tmp_path):
    figures, log = run(ngspice, tmp_path, integrator(offset=1e-3, sump="sum_p_side"))
    assert figures.get("offset_mv", FAILED) >= FAILED, log
