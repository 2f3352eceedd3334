# ---------------------------------------------------------------------------
# test_logic.py  logic bench against an ideal loop, in Icarus
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, sources):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"^RESULT failures = (\d+)$", done.stdout, re.M)
    assert found, f"the bench printed no result:\n{done.stdout}\n{done.stderr}"
    return int(found[-1]), done.stdout


def test_logic_against_ideal_loop(tmp_path):
    failures, text = run_bench(tmp_path, [ROOT / "rtl/adc_logic.sv", ROOT / "tests/rtl/adc_logic_tb.sv"])
    assert failures == 0, text
