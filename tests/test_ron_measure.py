# ------------------------------------------------------------------------
# test_ron_measure.py  known answers for the clocked Ron measure of settle
# ------------------------------------------------------------------------
# The on-resistance sections of benches/settle.sp (the clocked copy and its
# measure) run here around an ideal switch of known resistance in place of
# the bootstrapped one.
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "settle.sp").read_text()



def section(start, end):
    i = DECK.index(start)
    return DECK[i:DECK.index(end, i)]


def run(tmp_path, switch, vdd=1.2):
    copy = section("* input switch on-resistance, clocked", "\n.control")
    measure = section("* input switch on-resistance, worst of each range", "* power-down current")
    deck = f"""ron measure test
.param vdd={vdd}
{switch}
{copy}
.control
save swr
tran 0.1n 3.5u uic
{measure}
.endc
.end
"""
    path = tmp_path / "ron.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    figures = dict(re.findall(r"^(ron_\w+) = (\S+)$", out.stdout, re.M))
    assert "ron_input_kohm" in figures, out.stdout + out.stderr
    return float(figures["ron_input_kohm"]), float(figures["ron_c21_kohm"])


def resistor(expression):
    return f"""
.subckt bootsw in out ck ckb vdda vssa
bsw in out i='v(in,out)/({expression})*(v(ck) > 0.6 ? 1 : 1e-9)'
.ends bootsw
"""


def test_fixed_resistance(tmp_path):
    ron_input, ron_c21 = run(tmp_path, resistor("1k"))
    assert ron_input == pytest.approx(1.0, rel=0.03)
    assert ron_c21 == pytest.approx(1.0, rel=0.03)


def test_twice_the_resistance(tmp_path):
    ron_input, _ = run(tmp_path, resistor("2k"))
    assert ron_input == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("expression, worst_input, worst_c21", [
    # rises with the level: worst at 1.05 V, and at 0.6 V inside the C21 range
    ("1k + 1k*v(in)", 2.05, 1.6),
    # falls with the level: worst at 0 V, and at 0.1 V inside the C21 range
    ("2k - 1k*v(in)", 2.0, 1.9),
])
def test_worst_in_either_direction(tmp_path, expression, worst_input, worst_c21):
    ron_input, ron_c21 = run(tmp_path, resistor(expression))
    assert ron_input == pytest.approx(worst_input, rel=0.05)
    assert ron_c21 == pytest.approx(worst_c21, rel=0.05)


def test_open_switch_fails(tmp_path):
    ron_input, ron_c21 = run(tmp_path, resistor("1e12"))
    assert ron_input >= 1000
    assert ron_c21 >= 1000
