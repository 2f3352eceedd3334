# ---------------------------------------------------------------------------
# test_logic_bench.py  logic bench, reset test and their planted bugs
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ["bash", "benches/logic.sh"]
PARTS = ["rtl", "model", "benches/logic.sh", "tests/logic", "tests/cases", "tests/faults"]


def copy_project(tmp_path):
    project = tmp_path / "project"
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, project / part)
        else:
            (project / part).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, project / part)
    return project


def apply_patch(project, patch):
    # The ceiling keeps git from taking an enclosing work tree as the target.
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(project.parent))
    subprocess.run(["git", "apply", str(project / patch)], cwd=project, env=env, check=True)


def run_command(project, scratch, **extra):
    env = dict(os.environ, SIGNOFF_DIR=str(scratch), **extra)
    return subprocess.run(COMMAND, cwd=project, env=env, capture_output=True, text=True,
                          timeout=900)


def figures(done):
    assert done.returncode == 0, f"the command failed:\n{done.stdout}\n{done.stderr}"
    found = re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M)
    names = [name for name, _ in found]
    assert sorted(names) == ["failures", "reset_unknowns"], done.stdout
    return {name: int(value) for name, value in found}


# ---------------------------------------------------------------------------
# product and planted bugs
# ---------------------------------------------------------------------------
def test_product_passes(tmp_path):
    result = figures(run_command(ROOT, tmp_path / "run"))
    assert result == {"failures": 0, "reset_unknowns": 0}


def test_minority_sign_first_is_caught(tmp_path):
    project = copy_project(tmp_path)
    apply_patch(project, "tests/faults/logic_minority_first.patch")
    done = run_command(project, tmp_path / "run")
    result = figures(done)
    assert result["failures"] > 0
    assert "FAIL DAC1 injections" in done.stderr
    assert result["reset_unknowns"] == 0


def test_register_without_reset_is_caught(tmp_path):
    project = copy_project(tmp_path)
    apply_patch(project, "tests/cases/logic_code_without_reset.patch")
    done = run_command(project, tmp_path / "run")
    result = figures(done)
    assert result["reset_unknowns"] > 0
    assert re.search(r"^UNKNOWN 14 bits after reset assertion", done.stderr, re.M)


# ---------------------------------------------------------------------------
# runs that cannot complete
# ---------------------------------------------------------------------------
def test_missing_parameter_file_fails(tmp_path):
    project = copy_project(tmp_path)
    (project / "tests/cases/model_ideal.params").unlink()
    done = run_command(project, tmp_path / "run")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_garbled_parameter_file_fails(tmp_path):
    project = copy_project(tmp_path)
    params = project / "tests/cases/model_ideal.params"
    text, count = re.subn(r"^ci1_f\s+\S+", "ci1_f 15 pF", params.read_text(), flags=re.M)
    assert count == 1
    params.write_text(text)
    done = run_command(project, tmp_path / "run")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_broken_logic_fails(tmp_path):
    project = copy_project(tmp_path)
    logic = project / "rtl/adc_logic.sv"
    logic.write_text(logic.read_text().replace("endmodule", ""))
    done = run_command(project, tmp_path / "run")
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_scratch_folder_is_required(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run(COMMAND, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "failures" not in done.stdout
