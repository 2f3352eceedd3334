#!/usr/bin/env python3
# ------------------------------------------------------------------------
# noise.py  first-integrator input-referred noise estimate
# ------------------------------------------------------------------------
"""ngspice has no periodic noise analysis, so this is an estimate.

The OTA noise comes from .noise of ota1 closed in its transfer-phase
network, taken on the cap tops from 3.7 Hz. Each transfer moves the top
voltage at the end of phase 2 onto CI1 through Cin + Cu, and the
conversion weighs the transfers of period m by N - 1 - m over the gain
G = N(N - 1)/2 (the noise weighting of a second-order incremental
converter, Agnes, Bonizzoni and Maloberti, "High-resolution multi-bit
second-order incremental converter with 1.5-uV residual offset and 94-dB
SFDR", section 4, equations 6 and 7). The spectrum is weighted by the
squared magnitude of that sequence of sub-period weights, so white noise
averages over the conversion and 1/f noise below about 1/T_conv passes
with the DC gain. The kT/C noise comes from the input and DAC caps found in
the netlist.
"""

import os
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CAP_AREA_NOMINAL = 1.5e-15   # cap_cmim, F per um2
CAP_EDGE_NOMINAL = 40e-18    # cap_cmim, F per um of edge
PERIODS = 64
SUB_PERIODS = 8
SUB_PERIOD = 125e-9
# flicker from the reciprocal of the SNDR record, 4096 conversions of 65.25 us
F_LOW = 3.7
F_HIGH = 10e9
F_WHITE = 10e6

# spectral integration
FFT_POINTS = 2 ** 18         # response grid, 30.5 Hz at 8 MHz
F_DIRECT = 2e3               # below, response summed directly on a log grid
FOLDS = 8                    # above FOLDS sub-period rates, response taken as its mean


# ------------------------------------------------------------------------
# netlist capacitors
# ------------------------------------------------------------------------
def subckt_body(netlist, name):
    match = re.search(r"^\.subckt\s+%s\b.*?^\.ends" % re.escape(name), netlist,
                      re.M | re.S | re.I)
    if not match:
        raise ValueError("subcircuit %s not in the netlist" % name)
    return match.group(0)


def to_microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip())
    if not match:
        raise ValueError("unreadable length %r" % text)
    return float(match.group(1)) * (1.0 if match.group(2) else 1e6)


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
        width = to_microns(params["w"])
        length = to_microns(params["l"])
        value = cap_area * width * length + CAP_EDGE_NOMINAL * 2 * (width + length)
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
# conversion weighting
# ------------------------------------------------------------------------
def period_weights(periods=PERIODS):
    """Weight of each period's transfers in the result, (N - 1 - m)/G."""
    if periods < 2:
        raise ValueError("a conversion needs at least two periods")
    gain = periods * (periods - 1) / 2
    return (periods - 1 - np.arange(periods)) / gain


def top_weights(cin, cu, periods=PERIODS, sub_periods=SUB_PERIODS):
    """Input-referred weight of the top voltage at the end of each transfer.

    The DAC1 tops sit on the input cap tops and switch with them in every
    sub-period, so every transfer moves the top noise through Cin + Cu,
    against the 8 Cin of input charge that a period takes.
    """
    scale = (cin + cu) / (sub_periods * cin)
    return scale * np.repeat(period_weights(periods), sub_periods)


def response(freq, weights, step=SUB_PERIOD):
    """|H(f)|^2 of a weight sequence taken at the sub-period rate."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    phase = np.exp(-2j * np.pi * np.outer(freq * step, np.arange(len(weights))))
    return np.abs(phase @ np.asarray(weights, dtype=float)) ** 2


def checked_power(freq, power):
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(power, dtype=float)
    if freq.ndim != 1 or freq.size < 3 or freq.shape != power.shape:
        raise ValueError("noise spectrum missing or malformed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(power))):
        raise ValueError("noise spectrum not finite")
    if not (freq[0] > 0 and np.all(np.diff(freq) > 0)):
        raise ValueError("noise spectrum not positive and ascending in frequency")
    if np.any(power < 0):
        raise ValueError("noise spectrum has negative power")
    return freq, power


def weighted_variance(freq, power, weights, step=SUB_PERIOD):
    """Integral of power(f) |H(f)|^2 over the band of the spectrum.

    power is one-sided in V^2/Hz and is interpolated linearly in log f.
    |H|^2 repeats at the sub-period rate. It is summed directly below
    F_DIRECT, read from one FFT on a 30 Hz grid up to FOLDS sub-period rates,
    and replaced by its mean over a repeat (the sum of squared weights)
    above, where the spectrum is smooth over one repeat.
    """
    freq, power = checked_power(freq, power)
    weights = np.asarray(weights, dtype=float)
    if weights.size > FFT_POINTS:
        raise ValueError("weight sequence longer than the FFT")
    log_freq = np.log(freq)

    def spectrum(points):
        return np.interp(np.log(points), log_freq, power)

    rate = 1.0 / step
    spacing = rate / FFT_POINTS
    low, high = freq[0], freq[-1]
    fold = FOLDS * rate
    total = 0.0

    # low band, direct sum
    edge = min(F_DIRECT, high)
    if low < edge:
        points = np.geomspace(low, edge, 4001)
        total += np.trapezoid(spectrum(points) * response(points, weights, step), points)

    # middle band, FFT grid
    start, stop = max(low, F_DIRECT), min(high, fold)
    if start < stop:
        table = np.abs(np.fft.fft(weights, FFT_POINTS)) ** 2
        table = np.append(table, table[0])
        index = np.arange(int(np.ceil(start / spacing)), int(np.floor(stop / spacing)) + 1)
        points = np.concatenate(([start], index * spacing, [stop]))
        phase = np.mod(points / spacing, FFT_POINTS)
        values = np.interp(phase, np.arange(FFT_POINTS + 1), table)
        total += np.trapezoid(spectrum(points) * values, points)

    # high band, mean response
    start = max(low, fold)
    if start < high:
        decades = np.log10(high / start)
        points = np.geomspace(start, high, max(201, int(400 * decades) + 1))
        total += np.sum(weights ** 2) * np.trapezoid(spectrum(points), points)
    return total


# ------------------------------------------------------------------------
# noise referral
# ------------------------------------------------------------------------
def ktc_variance(temp_c, cin, cu, periods=PERIODS, sub_periods=SUB_PERIODS,
                 dac_samples=SUB_PERIODS):
    """kT/C per conversion at the input.

    Each side samples kT/C on every cap in both phases. Cin samples in every
    sub-period, and the DAC1 caps in dac_samples of them (their tops switch
    in all eight, with the bottoms shorted in the idle one).
    """
    kelvin = temp_c + 273.15
    charge = 4 * BOLTZMANN * kelvin * (sub_periods * cin + dac_samples * cu)
    per_period = charge / (sub_periods * cin) ** 2
    return per_period * np.sum(period_weights(periods) ** 2)


def excess_power(freq, density, f_white=F_WHITE):
    """Power above the white floor below f_white, the flicker part."""
    freq, power = checked_power(freq, np.asarray(density, dtype=float) ** 2)
    if not freq[0] <= f_white <= freq[-1]:
        raise ValueError("spectrum does not cover %g Hz" % f_white)
    floor = np.interp(np.log(f_white), np.log(freq), power)
    return np.where(freq < f_white, np.clip(power - floor, 0, None), 0.0)


def split_noise(freq, density, f_white=F_WHITE):
    """Split the integrated variance of a V/sqrt(Hz) spectrum into white and 1/f parts.

    The white floor is the density at f_white. What lies above it below
    f_white is flicker, the rest is thermal.
    """
    excess = excess_power(freq, density, f_white)
    power = np.asarray(density, dtype=float) ** 2
    total = np.trapezoid(power, freq)
    flicker = np.trapezoid(excess, freq)
    return total - flicker, flicker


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
* DC feedback for the operating point only, with the summing nodes at VCM in
* common mode. Tying them to the outputs admits a second operating point at
* slow, -40 C, with both outputs near 0.79 V and the pair off, which the
* first-stage loads of ota1 (current sources, the common mode set through
* cmc) let the op find.
esp    spx   0     vol='v(vcm)+0.5*(v(outp)-v(outn))'
esn    snx   0     vol='v(vcm)-0.5*(v(outp)-v(outn))'
lp     spx   sump  1e6
ln     snx   sumn  1e6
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

    # The sampling caps come from the schematic cells, because the extracted
    # int1 carries the same caps (LVS-matched) under extracted net names.
    cells = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")
    schematic = ""
    for name in ("int1.spice", "cmfb_sc.spice"):
        with open(os.path.join(cells, name)) as handle:
            schematic += handle.read()
    caps = int1_caps(schematic, area)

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
    weights = top_weights(caps["cin"], caps["cu"])
    ota = weighted_variance(freq, density ** 2, weights)
    ota_flicker = weighted_variance(freq, excess_power(freq, density), weights)
    ktc = ktc_variance(temp_c, caps["cin"], caps["cu"])
    print("cin_ff = %.4g" % (caps["cin"] * 1e15))
    print("cu_ff = %.4g" % (caps["cu"] * 1e15))
    print("top_noise_uv = %.4g" % (figures["sum_variance"] ** 0.5 * 1e6))
    print("top_thermal_uv = %.4g" % (thermal ** 0.5 * 1e6))
    print("top_flicker_uv = %.4g" % (flicker ** 0.5 * 1e6))
    print("ktc_uv = %.4g" % (ktc ** 0.5 * 1e6))
    print("ota_uv = %.4g" % (ota ** 0.5 * 1e6))
    print("ota_flicker_uv = %.4g" % (ota_flicker ** 0.5 * 1e6))
    print("ota_thermal_uv = %.4g" % (max(ota - ota_flicker, 0.0) ** 0.5 * 1e6))
    print("vn_uv = %.4g" % ((ktc + ota) ** 0.5 * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
