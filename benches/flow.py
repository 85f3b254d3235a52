#!/usr/bin/env python3
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "tx_logic" / "base"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "timing_slow", "timing_fast")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


# TIMING REPORTS

def paths(text):
    """Every path of an OpenSTA report_checks report in full format, as a list of dicts."""
    if re.search(r"^No paths found\.$", text, re.M):
        raise ReportError("the report has no path")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise ReportError("no Startpoint line in the report")
    found = []
    for block in blocks:
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        kind = re.search(r"^Path Type: (max|min)$", block, re.M)
        slack = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if not (start and end and kind) or len(slack) != 1:
            raise ReportError(f"garbled path in the report: {block[:80]!r}")
        value = float(slack[0][0])
        if (value < -0.0005 and slack[0][1] == "MET") or (value > 0.0005 and slack[0][1] == "VIOLATED"):
            raise ReportError(f"slack {value} marked {slack[0][1]}")
        group = re.search(r"^Path Group: (\S+)", block, re.M)
        found.append({"start": start.group(1), "end": end.group(1), "type": kind.group(1),
                      "group": group.group(1) if group else "", "slack": value})
    return found


def worst_path(text, kind):
    """The path of least slack in a full report, which must hold only paths of that type."""
    found = paths(text)
    if any(path["type"] != kind for path in found):
        raise ReportError(f"a path in the report is not of type {kind}")
    return min(found, key=lambda path: path["slack"])


def endpoints(text, allow_empty=False):
    """Rows of a report_checks -format end report: (endpoint, required, actual, slack).

    A report holds one table for each path group, and every row must add up.
    """
    if re.search(r"^No paths found\.$", text, re.M):
        if allow_empty:
            return []
        raise ReportError("the report has no endpoint")
    if not re.search(r"^Endpoint\s+Delay\s+Delay\s+Slack\s*$", text, re.M):
        raise ReportError("no endpoint table in the report")
    rows = []
    for line in text.splitlines():
        if not line.strip() or re.match(r"^(\S+ group \S+|\s+Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$", line):
            continue
        match = re.match(rf"^(\S+) \([^)]*\)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?: \((MET|VIOLATED)\))?\s*$",
                         line)
        if not match:
            raise ReportError(f"garbled endpoint row: {line!r}")
        name, required, actual, slack = match.group(1), *map(float, match.group(2, 3, 4))
        if min(abs(required - actual - slack), abs(actual - required - slack)) > 0.0015:
            raise ReportError(f"endpoint row does not add up: {line!r}")
        rows.append((name, required, actual, slack))
    if not rows:
        raise ReportError("endpoint table without rows")
    return rows


def port_delays(text, ports):
    """Arrival of each named port in an endpoint report, every one of them required."""
    arrivals = {name: arrival for name, _, arrival, _ in endpoints(text)}
    missing = [port for port in ports if port not in arrivals]
    if missing:
        raise ReportError(f"{len(missing)} ports missing from the report, first {missing[0]}")
    return [arrivals[port] for port in ports]


def strobe_delay(text, port="cmp_clk"):
    """Delay from the launching ck312 edge at its port to the arrival at an output port, from
    the one path of a full_clock_expanded report."""
    found = paths(text)
    if len(found) != 1 or found[0]["type"] != "max" or found[0]["end"] != port:
        raise ReportError(f"expected one max path to {port}")
    launch = re.search(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)\s*$", text, re.M)
    if not launch or launch.group(2, 3) != ("ck312", "rise"):
        raise ReportError(f"the path to {port} is not launched on the rising edge of ck312")
    arrivals = re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", text, re.M)
    if len(arrivals) != 2 or abs(float(arrivals[0]) + float(arrivals[1])) > 0.0005:
        raise ReportError(f"no single data arrival time on the path to {port}")
    launch_part = text[launch.end():text.index("data arrival time")]
    if not re.search(r"^.*\s[\^v] ck312 \(in\)\s*$", launch_part, re.M):
        raise ReportError(f"the path to {port} does not start at the ck312 port")
    return float(arrivals[0]) - float(launch.group(1))


# CHECK_SETUP

SETUP_KINDS = {
    "input delay": r"input ports? missing set_input_delay",
    "output delay": r"output ports? missing set_output_delay",
    "unconstrained": r"unconstrained endpoints?",
    "unclocked": r"unclocked register/latch pins?",
    "multiple clocks": r"register/latch pins? with multiple clocks",
    "loop": r"combinational loops? in the design",
    "generated clock": r"generated clocks? not connected to a clock source",
}
SETUP_END = "end of check_setup"

# clk_word leaves as the host's clock (clk_word_port), and word_in is timed against it. A clock
# at a port has no data check, so check_setup lists the port as missing an output delay and as
# an unconstrained endpoint.
FORWARDED_CLOCK = {("output delay", "clk_word"), ("unconstrained", "clk_word")}


def setup_findings(text):
    """Every (kind, object) of a check_setup -verbose report, which ends on timing.tcl's line."""
    lines = text.splitlines()
    if not lines or lines[-1] != SETUP_END or lines.count(SETUP_END) != 1:
        raise ReportError("the check_setup report does not end on its end line")
    groups = []
    for line in lines[:-1]:
        item = re.match(r"^  (\S+)$", line)
        if item and groups:
            groups[-1][2].append(item.group(1))
            continue
        header = re.match(r"^Warning: There (is|are) (\d+) (.+)\.$", line)
        kinds = [kind for kind, pattern in SETUP_KINDS.items() if header and re.fullmatch(pattern, header.group(3))]
        if len(kinds) != 1:
            raise ReportError(f"garbled check_setup line: {line!r}")
        count = int(header.group(2))
        if count == 0 or (header.group(1) == "is") != (count == 1):
            raise ReportError(f"garbled check_setup count: {line!r}")
        groups.append((kinds[0], count, []))
    for kind, count, objects in groups:
        if len(objects) != count:
            raise ReportError(f"check_setup gives {count} {kind} findings and lists {len(objects)}")
    return [(kind, name) for kind, _, objects in groups for name in objects]


def unexpected_findings(findings):
    return [finding for finding in findings if finding not in FORWARDED_CLOCK]


# FLOW RESULTS

def route_violations(log):
    """Violations that the detailed router reported after its last iteration.

    The flow routes again after antenna repair, so the count is the last one, and that run
    must have completed.
    """
    counts = list(re.finditer(r"Number of violations = (\d+)", log))
    if not counts:
        raise ReportError("no violation count in the routing log")
    if not re.search(r"Complete detail routing", log[counts[-1].end():]):
        raise ReportError("detailed routing did not complete after its last count")
    return int(counts[-1].group(1))


def derate_pct(sdc):
    """The on-chip-variation derate of a written SDC, the smaller of its early and late sides."""
    early = re.findall(rf"^set_timing_derate -early ({NUMBER})\s*$", sdc, re.M)
    late = re.findall(rf"^set_timing_derate -late ({NUMBER})\s*$", sdc, re.M)
    if len(early) != 1 or len(late) != 1:
        raise ReportError("expected one early and one late derate on every delay")
    return 100 * min(1 - float(early[0]), float(late[0]) - 1)


def stage_times(text):
    """Wall and CPU seconds of each stage from the run's stage table."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise ReportError(f"garbled stage line: {line!r}")
        wall, user, system = map(float, fields[1:])
        table[fields[0]] = (wall, user + system)
    missing = [stage for stage in STAGES if stage not in table]
    if missing:
        raise ReportError(f"stages missing from the table: {', '.join(missing)}")
    return table


def counts(text):
    found = dict(re.findall(r"^(cells|flops) = (\d+)$", text, re.M))
    if set(found) != {"cells", "flops"}:
        raise ReportError("the count report needs cells and flops")
    return {name: int(value) for name, value in found.items()}


# BENCH

def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def figures():
    values = {}
    slice_ports = [f"d[{bit}]" for bit in range(56)]
    for corner in CORNERS:
        folder = WORK / "timing" / corner
        setup = worst_path(read(folder / "setup.rpt"), "max")
        hold = worst_path(read(folder / "hold.rpt"), "min")
        values[f"setup_slack_{corner}_ns"] = setup["slack"]
        values[f"hold_slack_{corner}_ns"] = hold["slack"]
        print(f"worst setup at {corner}: {setup['slack']:.3f} ns from {setup['start']} to {setup['end']}")
        print(f"worst hold at {corner}: {hold['slack']:.3f} ns from {hold['start']} to {hold['end']}")
        for check in ("setup", "hold"):
            failing = endpoints(read(folder / f"{check}_failing.rpt"), allow_empty=True)
            values[f"{check}_failing_{corner}"] = len(failing)
            for name, _, _, slack in failing[:20]:
                print(f"failing {check} at {corner}: {name} {slack:.3f} ns")
        latest = port_delays(read(folder / "d_max.rpt"), slice_ports)
        earliest = port_delays(read(folder / "d_min.rpt"), slice_ports)
        values[f"d_delay_max_{corner}_ns"] = max(latest)
        values[f"d_delay_min_{corner}_ns"] = min(earliest)
        values[f"cmp_clk_delay_{corner}_ns"] = strobe_delay(read(folder / "cmp_clk.rpt"))
        findings = setup_findings(read(folder / "check_setup.rpt"))
        unexpected = unexpected_findings(findings)
        for kind, name in findings:
            print(f"check_setup at {corner}: {kind} {name}"
                  + ("" if (kind, name) in unexpected else " (forwarded clock)"))
        values[f"check_setup_findings_{corner}"] = len(unexpected)
    values["route_violations"] = route_violations(read(WORK / "logs" / "ihp-sg13g2" / "tx_logic" / "base" /
                                                       "5_2_route.log"))
    values["derate_pct"] = derate_pct(read(RESULTS / "5_route.sdc"))
    values.update(counts(read(WORK / "timing" / "slow" / "counts.rpt")))
    return values


def main():
    wall = time.time()
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
    if run.returncode:
        print(f"flow bench: the flow failed (exit {run.returncode})", file=sys.stderr)
        return 1
    try:
        table = stage_times(read(WORK / "stages.txt"))
        values = figures()
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for stage, (stage_wall, cpu) in table.items():
        print(f"stage {stage}: wall {stage_wall:.0f} s, cpu {cpu:.0f} s")
    print(f"flow bench: wall {time.time() - wall:.0f} s")
    values["cpu_s"] = sum(cpu for _, cpu in table.values())
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if any(values[f"check_setup_findings_{corner}"] for corner in CORNERS):
        print("flow bench: check_setup found more than the forwarded clock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
