"""Figures of the sequencer's OpenROAD flow"""
import argparse
import os
import re
import sys

FLOW_PATH = ("ihp-sg13g2", "seq", "base")
CORNERS = ("slow", "fast")

SECTION_SETUP = "report_checks -path_delay max"
SECTION_HOLD = "report_checks -path_delay min"

DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:( \S+)*\s*$"),
    re.compile(
        r"^\s+bbox = \(-?\d+(\.\d+)?, -?\d+(\.\d+)?\) - "
        r"\(-?\d+(\.\d+)?, -?\d+(\.\d+)?\) on Layer \S+$"
    ),
)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTE_DONE = "Complete detail routing"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")


class FlowReportError(Exception):
    pass


def read_text(path):
    if not os.path.exists(path):
        raise FlowReportError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def route_violations(drc_path, log_path):
    """Violations left by the detailed router, from its report, checked against its log.

    The report holds one entry a violation and is empty when clean, so it counts
    only after the log closes with "Complete detail routing" and its last
    "Number of violations = N" agrees."""
    count = 0
    for number, line in enumerate(read_text(drc_path).splitlines(), 1):
        if not line.strip():
            continue
        if not any(form.match(line) for form in DRC_LINES):
            raise FlowReportError(f"{drc_path}:{number}: cannot read {line.strip()!r}")
        if line.startswith("violation type:"):
            count += 1
    log = read_text(log_path)
    if ROUTE_DONE not in log:
        raise FlowReportError(f"{log_path}: the detailed router did not finish")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowReportError(f"{log_path}: no violation count")
    if int(counts[-1]) != count:
        raise FlowReportError(
            f"{drc_path} lists {count} violations, {log_path} ends with {counts[-1]}"
        )
    return count


def sections(text):
    """{title: [lines]} of a report whose sections open with a rule of '=' and a title."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 1 < len(lines):
            title = lines[index + 1].strip()
            body = []
            index += 2
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            found[title] = body
        else:
            index += 1
    return found


def slack_value(text, verdict, where):
    """The printed slack in ns. A violation too small for the printed digits
    ("-0.00 slack (VIOLATED)") is kept negative, at half the last digit."""
    value = float(text)
    violated = verdict == "VIOLATED"
    if violated and value == 0:
        digits = len(text.partition(".")[2])
        return -0.5 * 10.0 ** -digits
    if (value < 0) != violated:
        raise FlowReportError(f"{where}: slack {text} is not {verdict}")
    return value


def path_slacks(lines, where):
    """[(corner, slack)] of each path in a report_checks section; every path must read whole."""
    paths = []
    corner = slack = None
    started = False

    def close():
        if corner is None or slack is None:
            raise FlowReportError(f"{where}: a path without its corner or its slack")
        paths.append((corner, slack))

    for line in lines:
        if line.startswith("Startpoint:"):
            if started:
                close()
            started = True
            corner = slack = None
        elif line.startswith("Corner:"):
            match = CORNER.match(line)
            if not match or match.group(1) not in CORNERS:
                raise FlowReportError(f"{where}: cannot read {line.strip()!r} (corners {CORNERS})")
            if not started or corner is not None:
                raise FlowReportError(f"{where}: a corner outside a path")
            corner = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowReportError(f"{where}: cannot read {line.strip()!r}")
            if not started or slack is not None:
                raise FlowReportError(f"{where}: a slack outside a path")
            slack = slack_value(*match.groups(), where)
    if not started:
        raise FlowReportError(f"{where}: no paths")
    close()
    return paths


def worst_slacks(report_path):
    """(setup, hold): the least slack over all path groups and both corners, ns.

    6_finish.rpt is timed on the extracted parasitics with both corners loaded;
    its max and min report_checks sections hold each group's worst path."""
    found = sections(read_text(report_path))
    worst = []
    for key in (SECTION_SETUP, SECTION_HOLD):
        titles = [title for title in found if title.endswith(key)]
        if len(titles) != 1:
            raise FlowReportError(f"{report_path}: {len(titles)} sections '{key}', expected one")
        paths = path_slacks(found[titles[0]], f"{report_path}, {titles[0]}")
        worst.append(min(slack for _, slack in paths))
    return tuple(worst)


def figures(work_home):
    reports = os.path.join(work_home, "reports", *FLOW_PATH)
    logs = os.path.join(work_home, "logs", *FLOW_PATH)
    violations = route_violations(
        os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.log")
    )
    setup, hold = worst_slacks(os.path.join(reports, "6_finish.rpt"))
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the sequencer flow's figures")
    default = os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") else None
    parser.add_argument("work_home", nargs="?", default=default)
    args = parser.parse_args(argv)
    if not args.work_home:
        sys.stderr.write("meas.flow: no flow folder (give WORK_HOME or set SIGNOFF_DIR)\n")
        return 2
    try:
        values = figures(args.work_home)
    except FlowReportError as error:
        sys.stderr.write(f"meas.flow: {error}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
