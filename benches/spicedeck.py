# ------------------------------------------------------------------------
# spicedeck.py  decks and ngspice runs for command benches
# ------------------------------------------------------------------------
"""A command bench builds its own decks. signoff hands it the corner's
header ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST, with the
extracted int1 once drawn). A cell file that the netlist already holds is
dropped from the deck, the levels above it are inlined from cells/, and
$ROOT becomes the project's root, as signoff does for a plain deck.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# environment
# ------------------------------------------------------------------------
def environment():
    """The corner as signoff gives it to a command."""
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except (KeyError, ValueError) as problem:
        raise BenchError("environment incomplete: %s" % problem)
    for key in ("header", "netlist"):
        if not os.path.isfile(env[key]):
            raise BenchError("no file %s" % env[key])
    return env


def netlist_cells(netlist_path):
    with open(netlist_path) as handle:
        text = handle.read()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


# ------------------------------------------------------------------------
# deck assembly
# ------------------------------------------------------------------------
def compose(body, env, params=None, stdcells=False):
    """Title, header, netlist, then the body with its cell includes resolved.
    The kit's standard cells come first where the macro's logic buffers
    need them."""
    listed = netlist_cells(env["netlist"])
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    out = [title,
           ".include %s" % env["header"],
           ".include %s" % env["netlist"]]
    if stdcells:
        out.insert(1, ".include %s" % os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS))
    for name, value in (params or {}).items():
        out.append(".param %s=%s" % (name, value))
    for line in rest:
        found = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if found:
            path = found.group(1)
            cell = os.path.splitext(os.path.basename(path))[0].lower()
            if cell in listed:
                continue
            if path.startswith("../"):
                # inlined, so that $ROOT in a cell (the logic's d_cosim image) resolves too
                with open(os.path.join(ROOT, path[3:])) as handle:
                    out.extend(handle.read().replace("$ROOT", ROOT).splitlines())
                continue
        if params:
            found = re.match(r"^\s*\.param\s+(\w+)\s*=", line, re.I)
            if found and found.group(1) in params:
                continue
        out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


def run(deck, env, name, timeout=3600):
    """Run one deck in its own folder below the bench's; the log's figures."""
    folder = os.path.join(env["dir"], name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log_file:
        try:
            done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log_file,
                                  stderr=subprocess.STDOUT, timeout=timeout,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        except subprocess.TimeoutExpired:
            raise BenchError("%s: ngspice ran past %d s" % (name, timeout))
    with open(log_path) as log_file:
        log = log_file.read()
    if done.returncode != 0 or re.search(r"^(Error|.*Timestep too small)", log, re.M):
        raise BenchError("%s: ngspice failed, see %s" % (name, log_path))
    return log


def figures(log, names, source="deck"):
    """Named figures from a log; a missing or unreadable one is an error."""
    found = {}
    for key, value in FIGURE.findall(log):
        found[key] = value
    result = {}
    for name in names:
        if name not in found:
            raise BenchError("%s printed no %s" % (source, name))
        value = float(found[name])
        if value != value or abs(value) == float("inf"):
            raise BenchError("%s printed %s = %s" % (source, name, found[name]))
        result[name] = value
    return result


def fail(message):
    print("%s: %s" % (os.path.basename(sys.argv[0]), message), file=sys.stderr)
    return 1
