# ---------------------------------------------------------------------------
# report.py  sign-off figures of the routed adc_logic
# ---------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
TIME_UNIT = re.compile(r"^\s*time 1ns\s*$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.[ \t]*$((?:\n .*)*)", re.M)
PARTLY_UNANNOTATED = re.compile(r"^Found (\d+) partially unannotated drivers\.", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")
EARLY_DERATE = re.compile(r"^set_timing_derate -early 0\.950*\s*$", re.M)
LATE_DERATE = re.compile(r"^set_timing_derate -late 1\.050*\s*$", re.M)

# CTS adds these dummy loads to balance the tree, and their outputs drive no net
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


class ReportError(Exception):
    pass


def slack(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"slack {text} is not a number")
    return value


def corner_slacks(text):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    if not TIME_UNIT.search(text):
        raise ReportError("the report does not give its time unit as 1ns")

    annotation = UNANNOTATED.search(text)
    partly = PARTLY_UNANNOTATED.search(text)
    if not annotation or not partly:
        raise ReportError("the report has no parasitic annotation summary")
    drivers = annotation.group(2).split()
    if len(drivers) != int(annotation.group(1)):
        raise ReportError("the unannotated drivers are not all listed")
    missing = [driver for driver in drivers if not DUMMY_LOAD.match(driver)]
    if missing or int(partly.group(1)):
        raise ReportError(f"nets without parasitics: {' '.join(missing) or partly.group(0)}")

    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise ReportError(f"two worst {kind} slacks in one report")
        found[kind] = slack(value)
    if set(found) != {"max", "min"}:
        raise ReportError("the report lacks a worst setup or hold slack")
    return found["max"], found["min"]


def route_violations(drc_text, log_text):
    """Violations left by the detailed router, from its final DRC report."""
    entries = len(DRC_ENTRY.findall(drc_text))
    if drc_text.strip() and not entries:
        raise ReportError("the DRC report holds no violation entries")

    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the route log gives no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"the DRC report lists {entries} violations, the router's last count is {counts[-1]}")
    return entries


def check_derate(sdc_text):
    if not EARLY_DERATE.search(sdc_text) or not LATE_DERATE.search(sdc_text):
        raise ReportError("the final SDC lacks the 5 % early and late derate")


def figures(timing_texts, drc_text, log_text, sdc_text):
    check_derate(sdc_text)
    if not timing_texts:
        raise ReportError("no corner was timed")
    corners = [corner_slacks(text) for text in timing_texts]
    return {
        "setup_slack_ns": min(setup for setup, _ in corners),
        "hold_slack_ns": min(hold for _, hold in corners),
        "route_violations": route_violations(drc_text, log_text),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", type=Path, nargs="+", required=True)
    parser.add_argument("--drc", type=Path, required=True)
    parser.add_argument("--route-log", type=Path, required=True)
    parser.add_argument("--sdc", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        result = figures(
            [path.read_text() for path in options.timing],
            options.drc.read_text(),
            options.route_log.read_text(),
            options.sdc.read_text(),
        )
    except (OSError, ValueError, ReportError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
