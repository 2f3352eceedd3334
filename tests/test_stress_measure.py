# ------------------------------------------------------------------------
# test_stress_measure.py  known answers for the bootstrap voltage measure
# ------------------------------------------------------------------------
# The control block of benches/stress.sp runs here on stand-in integrators
# whose bootstraps hold their inner nodes at set levels, so each figure has
# a known answer.
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "stress.sp").read_text()
CONTROL = DECK[DECK.index(".control"):DECK.index(".endc") + len(".endc")]



def stand_in(boosts):
    # One boost per bootstrap, in the order of the deck's list. The gate
    # sits at the boost above the mean of the channel ends from 1.9 us to
    # 2.1 us, and the inner nodes stay at safe levels otherwise.
    subckts = []
    for n, boost in enumerate(boosts):
        subckts.append(f"""
.subckt boot{n} in out ck ckb vdda vssa
bbot bot 0 v='(v(in)+v(out))/2'
bg   g   0 v='v(bot) + {boost}*(time > 1.9u && time < 2.1u ? 1 : 0)'
btop top 0 v='v(bot) + 0.5'
bx   x   0 v='v(bot)'
bgc  gc  0 v='0.2'
.ends boot{n}
""")
    return "".join(subckts) + """
.subckt int1 vinp vinn bots bots_b boti boti_b vdda
xbotsp vinp bp bots bots_b vdda 0 boot0
xbotsn vinn bn bots bots_b vdda 0 boot1
xboti  bp   bn boti boti_b vdda 0 boot2
rbp vinp bp 1
rbn vinn bn 1
.ends int1
.subckt int2 x1p x1n b2s b2s_b vdda
xb2sp x1p bp b2s b2s_b vdda 0 boot3
xb2sn x1n bn b2s b2s_b vdda 0 boot4
rbp x1p bp 1
rbn x1n bn 1
.ends int2
vdd   vdda  0 1.2
vinp  vinp  0 0.6
vinn  vinn  0 0.4
vx1p  x1p   0 0.4
vx1n  x1n   0 0.3
vck   bots  0 0
vckb  bots_b 0 0
vck2  boti  0 0
vckb2 boti_b 0 0
vck3  b2s   0 0
vckb3 b2s_b 0 0
xi1 vinp vinn bots bots_b boti boti_b vdda int1
xi2 x1p x1n b2s b2s_b vdda int2
"""


def run(tmp_path, boosts, control=CONTROL):
    deck = "stress measure test\n" + stand_in(boosts) + control.replace("tran 0.1n 3u uic", "tran 1n 3u") + "\n.end\n"
    path = tmp_path / "stress.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=120)
    return dict((k, float(v)) for k, v in re.findall(r"^(\w+_v) = (\S+)$", out.stdout, re.M))


def test_known_boost(tmp_path):
    figures = run(tmp_path, [0.9, 0.9, 0.9, 0.9, 0.9])
    # the boost is taken at 2.045 us on the first input switch
    assert figures["boost_v"] == pytest.approx(0.9, abs=1e-3)
    # the bottom short sits between 0.6 V and 0.4 V, so its gate is 0.1 V
    # further from either end than the boost
    assert figures["gate_v"] == pytest.approx(1.0, abs=1e-3)
    # the largest inner pair is the P input gate, 1.5 V, against gc at 0.2 V
    assert figures["device_v"] == pytest.approx(1.3, abs=1e-3)


def test_worst_in_either_order(tmp_path):
    high_last = run(tmp_path, [0.8, 0.8, 0.8, 0.8, 1.05])
    high_first = run(tmp_path, [1.05, 0.8, 0.8, 0.8, 0.8])
    assert high_last["gate_v"] == pytest.approx(1.05, abs=1e-3)
    assert high_first["gate_v"] == pytest.approx(1.05, abs=1e-3)
    assert run(tmp_path, [0.8] * 5)["gate_v"] == pytest.approx(0.9, abs=1e-3)


def test_boost_out_of_range_fails(tmp_path):
    # over 0.9 of the 1.2 V supply on the switch where the boost is read
    assert run(tmp_path, [1.2, 0.8, 0.8, 0.8, 0.8])["gate_v"] == 99


def test_no_boost_fails(tmp_path):
    figures = run(tmp_path, [0.0, 0.0, 0.0, 0.0, 0.0])
    assert figures["gate_v"] == 99


def test_missing_node_fails(tmp_path):
    figures = run(tmp_path, [0.9] * 5, CONTROL.replace("xi2.xb2sn", "xi2.xmissing"))
    assert figures["gate_v"] == 99
    assert figures["device_v"] == 99
