import os
import re
import subprocess
import sys

RESULTS = "build/flow/results/ihp-sg13g2/sar/base"
ROUTE_LOG = "build/flow/logs/ihp-sg13g2/sar/base/5_2_route.log"
SDC = "flow/sar.sdc"
LIBERTY = {
    "slow": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^== (\w+)$")

TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
puts "== setup"
report_checks -path_delay max -group_path_count 5 -endpoint_path_count 1 -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 5 -endpoint_path_count 1 -digits 3
"""


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}; run make flow") from error


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = []
    routed = False
    for line in text.splitlines():
        match = VIOLATIONS.search(line.strip())
        if match:
            if not match.group(1).isdigit():
                raise FlowError(f"unreadable violation count: {line.strip()}")
            counts.append(int(match.group(1)))
            routed = False
        elif line.strip() == ROUTED:
            routed = True
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    if not routed:
        raise FlowError("the detailed router did not complete after its last count")
    return counts[-1]


def worst_slack(text, section):
    """Smallest slack of one report_checks section, in ns."""
    lines = None
    sections = {}
    for line in text.splitlines():
        match = SECTION.match(line.strip())
        if match:
            lines = sections.setdefault(match.group(1), [])
        elif lines is not None:
            lines.append(line)
    if section not in sections:
        raise FlowError(f"no {section} section in the timing report")
    slacks = []
    for line in sections[section]:
        if "No paths found" in line:
            raise FlowError(f"no paths in the {section} section")
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line.strip()}")
        value = float(match.group(1))
        if (match.group(2) == "VIOLATED") != (value < 0):
            raise FlowError(f"slack sign and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"no slack in the {section} section")
    return min(slacks)


def time_corner(corner, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    paths = {
        "odb": os.path.abspath(f"{RESULTS}/6_final.odb"),
        "spef": os.path.abspath(f"{RESULTS}/6_final.spef"),
        "sdc": os.path.abspath(SDC),
        "liberty": os.path.join(flow_home, LIBERTY[corner]),
    }
    for path in paths.values():
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}; run make flow")
    script = os.path.join(work, f"timing_{corner}.tcl")
    report = os.path.join(work, f"timing_{corner}.rpt")
    with open(script, "w") as handle:
        handle.write(TIMING_SCRIPT.format(**paths))
    with open(report, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", script],
                                stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    text = read_text(report)
    if result.returncode != 0 or "[ERROR" in text:
        raise FlowError(f"openroad failed at the {corner} corner, see {report}")
    return worst_slack(text, "setup"), worst_slack(text, "hold")


def main():
    work = os.environ.get("SIGNOFF_DIR", "build/flow/timing")
    os.makedirs(work, exist_ok=True)
    try:
        violations = route_violations(read_text(ROUTE_LOG))
        slacks = {corner: time_corner(corner, work) for corner in ("slow", "fast")}
    except (OSError, FlowError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
