import re

from .errors import MeasureError
from .waveform import read_text

COUNT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)
ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
RECORD_START = re.compile(r"^violation type:\s*\S")
RECORD_LINE = re.compile(r"^(srcs:|bbox\s*=|congestion information)")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
TOOL_ERROR = re.compile(r"^\s*(\[ERROR [A-Z]+-\d+\].*|Error:.*|\[WARNING STA-\d+\].*not found.*)$", re.MULTILINE)


def summary_count(text: str, name: str, source: str = "log") -> int:
    """The count that a bench printed exactly once as 'NAME = N'."""
    values = [value for key, value in COUNT.findall(text) if key == name]
    if not values:
        raise MeasureError(f"{source}: no '{name} = N' line; the simulation ended without its summary")
    if len(values) > 1:
        raise MeasureError(f"{source}: '{name}' printed {len(values)} times")
    if not values[0].isdigit():
        raise MeasureError(f"{source}: '{name} = {values[0]}' is not a count")
    return int(values[0])


def route_violations(report: str, log: str, source: str = "route") -> int:
    """Violations left by the detailed router: the records of its final DRC report,
    which must agree with the last count in its log."""
    if ROUTER_DONE not in log:
        raise MeasureError(f"{source}: the router log does not say that detailed routing completed")
    counts = ROUTER_VIOLATIONS.findall(log)
    if not counts:
        raise MeasureError(f"{source}: the router log gives no count of violations")

    records = 0
    for number, line in enumerate(report.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if RECORD_START.match(stripped):
            records += 1
        elif not (records and RECORD_LINE.match(stripped)):
            raise MeasureError(f"{source}:{number}: unexpected line in the DRC report: '{stripped}'")

    if records != int(counts[-1]):
        raise MeasureError(f"{source}: the DRC report holds {records} violations, "
                           f"the router log's last count is {counts[-1]}")
    return records


def worst_slack(text: str, source: str = "sta") -> dict[str, float]:
    """Worst setup ('max') and hold ('min') slack in ns from one OpenSTA session's report_worst_slack."""
    problem = TOOL_ERROR.search(text)
    if problem:
        raise MeasureError(f"{source}: the timing session reported '{problem.group(0).strip()}'")

    slack = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slack:
            raise MeasureError(f"{source}: worst {kind} slack printed twice")
        try:
            slack[kind] = float(value)
        except ValueError:
            raise MeasureError(f"{source}: worst {kind} slack '{value}' is not a number") from None
        if abs(slack[kind]) >= 1e29:
            raise MeasureError(f"{source}: no constrained path for worst {kind} slack ({value})")
    missing = [kind for kind in ("max", "min") if kind not in slack]
    if missing:
        raise MeasureError(f"{source}: no worst {' or '.join(missing)} slack")
    return slack


def flow_figures(directory, corners=("slow", "fast")) -> list[tuple[str, float]]:
    """Route violations and the worst setup and hold slack over CORNERS from a flow/trim_reg.sh folder."""
    violations = route_violations(read_text(directory / "route_drc.rpt"),
                                  read_text(directory / "detail_route.log"), str(directory))
    slack = {corner: worst_slack(read_text(directory / f"sta_{corner}.rpt"), f"{directory}/sta_{corner}.rpt")
             for corner in corners}

    figures = [
        ("route_violations", violations),
        ("setup_slack_ns", min(slack[corner]["max"] for corner in corners)),
        ("hold_slack_ns", min(slack[corner]["min"] for corner in corners)),
    ]
    for corner in corners:
        figures += [(f"setup_slack_{corner}_ns", slack[corner]["max"]),
                    (f"hold_slack_{corner}_ns", slack[corner]["min"])]
    return figures
