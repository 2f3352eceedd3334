#!/usr/bin/env python3
# ------------------------------------------------------------------------
# noise.py  first-integrator input-referred noise estimate
# ------------------------------------------------------------------------
"""ngspice has no periodic noise analysis, so this is an estimate.

The OTA noise comes from .noise of ota1 closed in its transfer-phase
network, integrated on the cap tops from 10 Hz. The kT/C noise comes
from the input and DAC caps found in the netlist. Both are referred to the
input of a 64-period conversion by the weight sum M/G^2 of the loop.
"""

import os
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
WEIGHT_64 = 0.021            # M/G^2 at N = 64
CAP_AREA_NOMINAL = 1.5e-15   # cap_cmim, F per um2
CAP_EDGE_NOMINAL = 40e-18    # cap_cmim, F per m of edge
F_LOW = 10.0
F_HIGH = 10e9
F_WHITE = 10e6


# ------------------------------------------------------------------------
# netlist capacitors
# ------------------------------------------------------------------------
def subckt_body(netlist, name):
    match = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % re.escape(name), netlist,
                      re.M | re.S | re.I)
    if not match:
        raise ValueError("subcircuit %s not in the netlist" % name)
    return match.group(0)


def to_metres(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip())
    if not match:
        raise ValueError("unreadable length %r" % text)
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def cmim_caps(body, cap_area):
    """Sum cap_cmim values by their node pair (sorted)."""
    caps = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x"):
            continue
        if fields[3].lower() != "cap_cmim":
            continue
        params = dict(f.lower().split("=", 1) for f in fields[4:] if "=" in f)
        width = to_metres(params["w"])
        length = to_metres(params["l"])
        value = cap_area * 1e12 * width * length + CAP_EDGE_NOMINAL * 2 * (width + length)
        key = tuple(sorted((fields[1].lower(), fields[2].lower())))
        caps[key] = caps.get(key, 0.0) + value
    return caps


def int1_caps(netlist, cap_area=CAP_AREA_NOMINAL):
    """Per-side Cin, Cu and CI of int1, and the CMFB caps of one side."""
    caps = cmim_caps(subckt_body(netlist, "int1"), cap_area)
    cmfb = cmim_caps(subckt_body(netlist, "cmfb_sc"), cap_area)
    try:
        result = {
            "cin": caps[("bp", "tp")],
            "cu": caps[("dp", "tp")],
            "ci": caps[("sump", "x1p")],
            "ccm": cmfb[("cmc", "outp")] + cmfb[("rcp", "rop")],
        }
    except KeyError as missing:
        raise ValueError("int1 or cmfb_sc cap %s not found" % (missing,))
    for name, value in result.items():
        if not value > 0:
            raise ValueError("cap %s is not positive" % name)
    return result


def corner_cap_area(header):
    """cap_carea of the corner section that the header selects."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header, re.M | re.I)
    if not match:
        return CAP_AREA_NOMINAL
    path, section = match.groups()
    with open(path) as handle:
        text = handle.read()
    body = re.search(r"^\.lib\s+%s\b(.*?)^\.endl" % re.escape(section), text,
                     re.M | re.S | re.I)
    if not body:
        return CAP_AREA_NOMINAL
    value = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", body.group(1))
    if not value:
        return CAP_AREA_NOMINAL
    factors = value.group(1).split("*")
    area = 1.0
    for factor in factors:
        area *= float(factor)
    return area


# ------------------------------------------------------------------------
# noise referral
# ------------------------------------------------------------------------
def ktc_variance(temp_c, cin, cu, weight=WEIGHT_64):
    kelvin = temp_c + 273.15
    return BOLTZMANN * kelvin / cin * (0.5 + 7 * cu / (16 * cin)) * weight


def split_noise(freq, density, f_white=F_WHITE):
    """Split the integrated variance of a V/sqrt(Hz) spectrum into white and 1/f parts.

    The white floor is the density at f_white. What lies above it below
    f_white is flicker, the rest is thermal.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 3 or freq.shape != power.shape:
        raise ValueError("noise spectrum missing or malformed")
    if not (np.all(np.isfinite(power)) and np.all(np.diff(freq) > 0)):
        raise ValueError("noise spectrum not finite or not ascending")
    if not freq[0] <= f_white <= freq[-1]:
        raise ValueError("spectrum does not cover %g Hz" % f_white)
    floor = np.interp(np.log(f_white), np.log(freq), power)
    excess = np.where(freq < f_white, np.clip(power - floor, 0, None), 0.0)
    total = np.trapezoid(power, freq)
    flicker = np.trapezoid(excess, freq)
    return total - flicker, flicker


def ota_variance(thermal, flicker, cin, cu, weight=WEIGHT_64):
    """OTA noise per conversion from the variances on the cap tops.

    A transfer leaves v*(Cin + Cu) of charge (Cin alone in the idle
    sub-period). White noise is independent from one sub-period to the next,
    1/f noise is taken as equal over the eight sub-periods of a period.
    """
    ratio = cu / cin
    white_gain = (7 * (1 + ratio) ** 2 + 1) / 64
    flicker_gain = (1 + 7 * ratio / 8) ** 2
    return (thermal * white_gain + flicker * flicker_gain) * weight


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise ValueError("noise spectrum unreadable: %s" % problem)
    if data.shape[1] < 2:
        raise ValueError("noise spectrum has no values")
    return data[:, 0], data[:, 1]


def read_figures(text, names):
    values = {}
    for name in names:
        match = re.search(r"^%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), text, re.M)
        if not match:
            raise ValueError("figure %s missing from the simulation log" % name)
        values[name] = float(match.group(1))
    return values


# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------
DECK = """noise: ota1 in its transfer phase
.include {header}
.include {netlist}

vdd    vdda  0  {{vdd}}
vcm    vcm   0  {{0.7*vref}}
iib    ib    0  10u
xmbc   vbc   vbc   vdda  vdda  sg13_lv_pmos w=2u l=1u
ibc    vbc   0     2.5u

* transfer-phase network, switches as noiseless Ron so that only the OTA
* adds differential noise here
xota   sumn  sump  outp  outn  cmc  ib  vdda  0  0  ota1
cip    sump  outp  {ci}
cin    sumn  outn  {ci}
rtp    sump  tp    500  noisy=0
rtn    sumn  tn    500  noisy=0
cinp   tp    bp    {cin}
cinn   tn    bn    {cin}
cup    tp    dp    {cu}
cun    tn    dn    {cu}
rbot   bp    bn    5k   noisy=0
rdac   dp    dn    1k   noisy=0
rbcm   bp    bias  1g   noisy=0
rdcm   dp    bias  1g   noisy=0
vbias  bias  0     0.6
lp     outp  sump  1e6
ln     outn  sumn  1e6
vtest  tsrc  0     dc 0 ac 1
rtest  tsrc  0     1k   noisy=0

* CMFB hold state and its DC level
ccp    outp  cmc   {ccm}
ccn    outn  cmc   {ccm}
ecm    cmx   0     vol='v(vbc)+0.5*(v(outp)+v(outn))-v(vcm)'
lcm    cmx   cmc   1e6

* rppd check, kT/C of a 10 kOhm rppd on 1 pF
xrchk  rnode 0 0 rppd w=0.5u l=20u
cchk   rnode 0  1p
vchk   csrc  0  dc 0 ac 1
rchk   csrc  0  1k noisy=0

.control
noise v(tp,tn) vtest dec 20 {f_low} {f_high}
setplot noise1
wrdata {spectrum} onoise_spectrum
setplot noise2
let sum_var = onoise_total^2
echo "sum_variance = $&sum_var"
noise v(rnode) vchk dec 20 1k 100g
setplot noise4
let rppd_var = onoise_total^2
echo "rppd_variance = $&rppd_var"
.endc
.end
"""


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as problem:
        print("noise.py: environment incomplete: %s" % problem, file=sys.stderr)
        return 2

    with open(header_path) as handle:
        header = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()
    area = corner_cap_area(header)
    caps = int1_caps(netlist, area)

    spectrum_path = os.path.join(workdir, "spectrum.txt")
    deck = DECK.format(header=header_path, netlist=netlist_path, spectrum=spectrum_path,
                       ci="%.6g" % caps["ci"], cin="%.6g" % caps["cin"],
                       cu="%.6g" % caps["cu"], ccm="%.6g" % caps["ccm"],
                       f_low=F_LOW, f_high=F_HIGH)
    deck_path = os.path.join(workdir, "noise.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, "noise.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^Error", log, re.M):
        print("noise.py: ngspice failed, see noise.log", file=sys.stderr)
        return 1
    figures = read_figures(log, ["sum_variance", "rppd_variance"])

    # rppd must make its kT/C, or the OTA noise lacks its Rz share
    rppd_expect = BOLTZMANN * (temp_c + 273.15) / 1e-12
    rppd_ratio = figures["rppd_variance"] / rppd_expect
    if not 0.7 < rppd_ratio < 1.3:
        print("noise.py: rppd noise is %.2f of kT/C" % rppd_ratio, file=sys.stderr)
        return 1

    freq, density = read_spectrum(spectrum_path)
    thermal, flicker = split_noise(freq, density)
    ktc = ktc_variance(temp_c, caps["cin"], caps["cu"])
    ota = ota_variance(thermal, flicker, caps["cin"], caps["cu"])
    print("cin_ff = %.4g" % (caps["cin"] * 1e15))
    print("cu_ff = %.4g" % (caps["cu"] * 1e15))
    print("top_noise_uv = %.4g" % (figures["sum_variance"] ** 0.5 * 1e6))
    print("top_thermal_uv = %.4g" % (thermal ** 0.5 * 1e6))
    print("top_flicker_uv = %.4g" % (flicker ** 0.5 * 1e6))
    print("ktc_uv = %.4g" % (ktc ** 0.5 * 1e6))
    print("ota_uv = %.4g" % (ota ** 0.5 * 1e6))
    print("vn_uv = %.4g" % ((ktc + ota) ** 0.5 * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
