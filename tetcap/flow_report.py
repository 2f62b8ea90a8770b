"""Routed logic figures"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"
RESULTS = Path("results/sky130hd/tetcap_logic/base")
REPORTS = Path("reports/sky130hd/tetcap_logic/base")
LOGS = Path("logs/sky130hd/tetcap_logic/base")
CORNERS = ["slow", "fast"]
DERATE_EARLY = 0.95
DERATE_LATE = 1.05

SLACK_LINE = re.compile(r"\s(\S+)\s+\((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")

SESSION = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}

# Read the parasitics before and after the constraints
# The SDC places the port delays at the mean clock arrival, which needs the
# routed wires, and its set_load is only timed once the SPEF is read again.
read_spef {{{spef}}}
set ::clock_tree_built 1
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "==== setup"
report_checks -path_delay max -format end -digits 4
puts "==== hold"
report_checks -path_delay min -format end -digits 4
puts "==== layout"
check_antennas
report_design_area
report_cell_usage
puts "==== end"
"""


class ReportError(Exception):
    pass


def section(text, name):
    """Text between '==== NAME' and the next marker."""
    match = re.search(rf"^==== {name}\s*$(.*?)(?=^==== |\Z)", text, re.M | re.S)
    if not match:
        raise ReportError(f"no '{name}' section in the timing report")
    return match.group(1)


def worst_slack(text):
    """Smallest slack of a report_checks -format end listing, in ns."""
    slacks = []
    for line in text.splitlines():
        match = SLACK_LINE.search(line)
        if not match:
            continue
        value, state = match.groups()
        if not NUMBER.match(value):
            raise ReportError(f"unreadable slack '{value}' in: {line.strip()}")
        slack = float(value)
        if (state == "VIOLATED") != (slack < 0):
            raise ReportError(f"slack {value} marked {state} in: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise ReportError("no timed path in the report")
    return min(slacks)


def read_count(text, pattern, what):
    """The integer that PATTERN captures, from its last match."""
    matches = re.findall(pattern, text, re.M)
    if not matches:
        raise ReportError(f"no {what} in the report")
    return int(matches[-1])


def antenna_violations(text):
    return read_count(text, r"Found (\d+) net violations\.", "antenna net count")


def drc_violations(report, route_log):
    """Markers in the detailed router's DRC report, checked against its log."""
    markers = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    logged = read_count(route_log, r"Number of violations = (\d+)\.", "violation count of the detailed router")
    if markers != logged:
        raise ReportError(f"the DRC report lists {markers} violations and the router's log {logged}")
    return markers


def design_area(text):
    match = re.search(r"^Design area (\S+) um\^2 (\S+)% utilization\.", text, re.M)
    if not match or not all(NUMBER.match(value) for value in match.groups()):
        raise ReportError("no design area in the report")
    return float(match.group(1)), float(match.group(2))


def cell_count(text):
    """Cells of the netlist, without fill and tap cells."""
    counts = {}
    listing = text.split("Cell type report:", 1)
    if len(listing) < 2:
        raise ReportError("no cell usage in the report")
    for line in listing[1].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+[\d.]+\s*$", line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise ReportError("no total in the cell usage")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def corner_libraries(flow_log):
    """Liberty file of each corner, as the flow's last stage read it."""
    libraries = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", flow_log, re.M))
    for corner in CORNERS:
        if corner not in libraries:
            raise ReportError(f"the flow read no Liberty for the {corner} corner")
    return libraries


def run_openroad(script_path, log_path):
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", "-threads", "1", str(script_path)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise ReportError(f"openroad exited with {result.returncode}, see {log_path}")
    return result.stdout


def read_file(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def measure(flow_dir, runner=run_openroad):
    """Figures of the routed logic, as (name, value) pairs."""
    results = flow_dir / RESULTS
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef, SDC):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    libraries = corner_libraries(read_file(flow_dir / LOGS / "6_report.log"))
    drc = drc_violations(read_file(flow_dir / REPORTS / "5_route_drc.rpt"),
                         read_file(flow_dir / LOGS / "5_2_route.log"))

    # Time each corner alone
    reports = {}
    for corner in CORNERS:
        print(f"flow_report: timing the {corner} corner", file=sys.stderr)
        script = flow_dir / f"report_{corner}.tcl"
        script.write_text(SESSION.format(
            liberty=libraries[corner], odb=odb, spef=spef, sdc=SDC,
            early=DERATE_EARLY, late=DERATE_LATE,
        ))
        text = runner(script, flow_dir / f"report_{corner}.log")
        if not re.search(r"^==== end\s*$", text, re.M):
            raise ReportError(f"the {corner} session stopped early")
        reports[corner] = text

    # Collect the figures
    layout = section(reports["slow"], "layout")
    antennas = antenna_violations(layout)
    area, utilization = design_area(layout)
    figures = [("route_violations", drc + antennas)]
    for corner in CORNERS:
        figures.append((f"{corner}_setup_slack_ns", worst_slack(section(reports[corner], "setup"))))
        figures.append((f"{corner}_hold_slack_ns", worst_slack(section(reports[corner], "hold"))))
    figures += [
        ("drc_violations", drc),
        ("antenna_violations", antennas),
        ("cells", cell_count(layout)),
        ("cell_area_um2", area),
        ("utilization_pct", utilization),
    ]
    return figures


def main(argv):
    flow_dir = Path(argv[1] if len(argv) > 1 else "build/flow").resolve()
    print(f"flow_report: reading {flow_dir}", file=sys.stderr)
    try:
        figures = measure(flow_dir)
    except (OSError, ReportError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
