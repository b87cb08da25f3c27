"""Figures of make crossings, make offsets and make mc, written into doc/corners.rst."""

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "corners.rst"
CONFIG = ROOT / "bench" / "crossings.toml"
CORE_CONFIG = ROOT / "signoff" / "balun.toml"

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
VERDICT = re.compile(r"^row (\w+), ([^:]+): (.*)$", re.MULTILINE)
LOGS = ("run.log", "post.log", "command.log")
# run folders of the rows judged with lp high, and of the offset run's input offsets
POWER_SAVING = "_lp_1"
OFFSET_RUN = re.compile(r"^(?P<corner>.+?)(?P<saving>_lp_1)?_offset_(?P<offset>[-+]?[0-9.]+)$")
WIDTH = 100


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Column:
    heading: str
    bench: str
    figure: str
    style: str


@dataclass(frozen=True)
class Table:
    title: str
    columns: tuple[Column, ...]
    suffix: str = ""


TABLES = (
    Table("balun_core, signal rows", (
        Column("gain (dB)", "tran433", "gain_db", "{:.2f}"),
        Column("phase error (deg)", "tran433", "phase_error_deg", "{:.2f}"),
        Column("bandwidth (MHz)", "ac", "bw_mhz", "{:.0f}"),
        Column("trimmed imbalance (dB)", "trim", "imbalance_db", "{:.3f}"),
        Column("best code", "trim", "best_code", "{:.0f}"),
        Column("noise (nV/rtHz)", "noise", "vn_in_nv", "{:.2f}"),
        Column("load phase margin (deg)", "stability", "phase_margin_deg", "{:.1f}"),
    )),
    Table("balun_core in power saving (lp high), signal rows", (
        Column("gain (dB)", "tran433", "gain_db", "{:.2f}"),
        Column("phase error (deg)", "tran433", "phase_error_deg", "{:.2f}"),
        Column("bandwidth (MHz)", "ac", "bw_mhz", "{:.0f}"),
        Column("trimmed imbalance (dB)", "trim", "imbalance_db", "{:.3f}"),
        Column("best code", "trim", "best_code", "{:.0f}"),
        Column("trimmed phase error (deg)", "trim", "phase_error_deg", "{:.2f}"),
        Column("load phase margin (deg)", "stability", "phase_margin_deg", "{:.1f}"),
    ), suffix=POWER_SAVING),
    Table("balun_core, operating point", (
        Column("vcm window low (V)", "headroom", "window_low_v", "{:.3f}"),
        Column("vcm window high (V)", "headroom", "window_high_v", "{:.3f}"),
        Column("vcm margin (mV)", "headroom", "cm_margin_mv", "{:.0f}"),
        Column("least vds - vdsat (mV)", "headroom", "worst_margin_mv", "{:.0f}"),
        Column("code 8 imbalance (dB)", "trim", "imbalance_code8_db", "{:.2f}"),
        Column("code 0 imbalance (dB)", "trim", "imbalance_code0_db", "{:.2f}"),
        Column("code 15 imbalance (dB)", "trim", "imbalance_code15_db", "{:.2f}"),
    )),
    Table("ota_split and ota_load", (
        Column("ota_split least vds - vdsat (mV)", "ota", "split_margin_mv", "{:.0f}"),
        Column("ota_load least vds - vdsat (mV)", "ota", "load_margin_mv", "{:.0f}"),
        Column("gm1 (mS)", "ota", "gm1_ms", "{:.2f}"),
        Column("gm3 (mS)", "ota", "gm3_ms", "{:.2f}"),
        Column("go split (mS)", "ota", "go_split_ms", "{:.3f}"),
        Column("go load (mS)", "ota", "go_load_ms", "{:.3f}"),
        Column("10 MHz gain, formula (dB)", "ota", "formula_gain_db", "{:.2f}"),
        Column("10 MHz gain, core (dB)", "ac", "gain10_db", "{:.2f}"),
    )),
    Table("trim_dac", (
        Column("LSB (uA)", "dac", "lsb_ua", "{:.2f}"),
        Column("code 15 (uA)", "dac", "iout_ua_code15", "{:.1f}"),
        Column("smallest step (LSB)", "dac", "min_step_lsb", "{:.4f}"),
        Column("DNL (LSB)", "dac", "dnl_max_lsb", "{:.1e}"),
        Column("segment vds - vdsat (mV)", "dac", "segment_margin_mv", "{:.0f}"),
        Column("switch drop (mV)", "dac", "switch_drop_mv", "{:.1f}"),
    )),
    Table("bias_tree", (
        Column("unit (uA)", "bias", "unit_ua", "{:.1f}"),
        Column("vbn (V)", "bias", "vbn_v", "{:.3f}"),
        Column("reference vds (V)", "bias", "vds_ref_v", "{:.3f}"),
        Column("settled (us)", "bias", "settle_us", "{:.2f}"),
        Column("least vds - vdsat (mV)", "bias", "bias_margin_mv", "{:.0f}"),
        Column("unit vds - vdsat (mV)", "bias", "unit_margin_mv", "{:.0f}"),
    )),
)


# configuration
def corners(path=CONFIG):
    """Every corner of PATH and the files it includes, included ones first."""
    data = tomllib.loads(path.read_text())
    found = []
    if "include" in data:
        found += corners(ROOT / data["include"])
    return found + [corner["name"] for corner in data.get("corner", [])]


# signoff sim output
def run_figures(folder, bench, corner):
    directory = folder / "spec" / bench / corner
    logs = [directory / name for name in LOGS if (directory / name).is_file()]
    if not logs:
        raise ReportError(f"{directory} holds no run")
    found = {}
    for log in logs:
        found.update((name, float(value)) for name, value in FIGURE.findall(log.read_text()))
    return found


def verdicts(log):
    if not log.is_file():
        raise ReportError(f"{log} is missing")
    return VERDICT.findall(log.read_text())


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def run_facts(folder):
    seconds = folder.with_suffix(".seconds")
    if not seconds.is_file():
        raise ReportError(f"{seconds} is missing, so the run did not finish")
    made = datetime.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    return made.strftime("%Y-%m-%d"), int(seconds.read_text())


def configured_netlist():
    """What signoff simulates for balun_core without --schematic, as signoff/balun.toml sets it."""
    cells = tomllib.loads(CORE_CONFIG.read_text()).get("cell", [])
    core = [cell for cell in cells if cell.get("name") == "balun_core"]
    if len(core) != 1:
        raise ReportError(f"{CORE_CONFIG} has {len(core)} cells named balun_core, expected one")
    if not core[0].get("layout"):
        return "schematic"
    return f"netlist extracted from its layout (parasitics \"{core[0].get('parasitics', 'c')}\")"


def netlist_name(kind):
    return configured_netlist() if kind == "configured" else kind


def netlists(rows):
    # the block decks include spice/ themselves, which signoff reports as configured netlists
    kinds = sorted({netlist_name(row["netlist"]) for row in rows if row.get("netlist") not in (None, "")})
    if not kinds:
        raise ReportError("values.csv names no netlist of balun_core")
    return " and ".join(kinds)


# restructured text
def simple_table(title, header, body):
    rows = [header] + body
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    rule = "   " + "  ".join("=" * width for width in widths)

    def line(row):
        return ("   " + "  ".join(cell.ljust(width) for cell, width in zip(row, widths))).rstrip()

    return [f".. table:: {title}", "", rule, line(header), rule] + [line(row) for row in body] + [rule, ""]


def replace_section(document, name, lines):
    begin, end = f".. begin {name} figures", f".. end {name} figures"
    text = document.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ReportError(f"{document} needs exactly one '{begin}' and one '{end}' line, in that order")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(head + "\n".join([begin, ""] + lines + [end]) + tail)


def verdict_table(folder):
    """The row verdicts that signoff sim printed into the run's log, as a table."""
    found = verdicts(folder.with_suffix(".log"))
    if not found:
        raise ReportError(f"{folder.with_suffix('.log')} holds no row verdict")
    body = [[name, status, summary.replace("*", r"\*")] for name, status, summary in found]
    return simple_table("rows judged by signoff sim over the same runs",
                        ["row", "verdict", "worst figure, limit, corner and spread"], body)


# crossings
def crossings(folder, command, document):
    date, seconds = run_facts(folder)
    rows = values(folder)
    names = corners()
    needed = dict.fromkeys((column.bench, table.suffix, column.figure) for table in TABLES for column in table.columns)
    figures, missing = {}, []
    for bench, suffix in dict.fromkeys((bench, suffix) for bench, suffix, _ in needed):
        for corner in names:
            try:
                figures[bench, corner + suffix] = run_figures(folder, bench, corner + suffix)
            except ReportError as error:
                missing.append(str(error))
    for bench, suffix, figure in needed:
        for corner in names:
            found = figures.get((bench, corner + suffix))
            if found is not None and figure not in found:
                missing.append(f"{bench} at {corner + suffix} printed no {figure}")
    if missing:
        raise ReportError("; ".join(missing))

    lines = textwrap.wrap(
        "The tables of this section are generated by doc/corners.py from the output of ``make crossings``, "
        f"which ran ``{command}`` on {date} in {seconds} s of wall time. balun_core is simulated as its "
        f"{netlists(rows)}, and the block testbenches include the block schematics of spice/.", WIDTH, break_on_hyphens=False) + [""]
    for table in TABLES:
        header = ["corner"] + [column.heading for column in table.columns]
        body = [[corner] + [column.style.format(figures[(column.bench, corner + table.suffix)][column.figure])
                            for column in table.columns] for corner in names]
        lines += simple_table(table.title, header, body)

    lines += verdict_table(folder)
    replace_section(document, "crossings", lines)


# input offset run
OFFSET_COLUMNS = (
    Column("gain (dB)", "tran433", "gain_db", "{:.2f}"),
    Column("phase error (deg)", "tran433", "phase_error_deg", "{:.2f}"),
    Column("imbalance (dB)", "tran433", "imbalance_db", "{:+.2f}"),
    Column("trimmed imbalance (dB)", "trim", "imbalance_db", "{:.3f}"),
    Column("best code", "trim", "best_code", "{:.0f}"),
    Column("trimmed phase error (deg)", "trim", "phase_error_deg", "{:.2f}"),
    Column("vcm margin (mV)", "headroom", "cm_margin_mv", "{:.0f}"),
)


def offset_runs(folder):
    """The (corner, mode, offset) of every tran433 run folder, in the order of the configuration's corners."""
    found = []
    for directory in sorted((folder / "spec" / "tran433").glob("*_offset_*")):
        match = OFFSET_RUN.match(directory.name)
        if not match:
            raise ReportError(f"cannot read the corner and offset of {directory}")
        found.append((match["corner"], "power saving" if match["saving"] else "normal", float(match["offset"]),
                      directory.name))
    if not found:
        raise ReportError(f"{folder} holds no tran433 run with an input offset")
    order = {name: index for index, name in enumerate(corners())}
    unknown = sorted({corner for corner, *_ in found if corner not in order})
    if unknown:
        raise ReportError(f"{', '.join(unknown)} is not a corner of {CONFIG.name}")
    return sorted(found, key=lambda run: (order[run[0]], run[1] != "normal", run[2]))


def offsets(folder, command, document):
    date, seconds = run_facts(folder)
    rows = values(folder)
    body, missing = [], []
    for corner, mode, offset, name in offset_runs(folder):
        cells = [corner, mode, f"{offset * 1000:+.0f}"]
        for column in OFFSET_COLUMNS:
            try:
                found = run_figures(folder, column.bench, name)
            except ReportError as error:
                missing.append(str(error))
                continue
            if column.figure not in found:
                missing.append(f"{column.bench} at {name} printed no {column.figure}")
                continue
            cells.append(column.style.format(found[column.figure]))
        body.append(cells)
    if missing:
        raise ReportError("; ".join(dict.fromkeys(missing)))

    lines = textwrap.wrap(
        "The tables of this section are generated by doc/corners.py from the output of ``make offsets``, "
        f"which ran ``{command}`` on {date} in {seconds} s of wall time. balun_core is simulated as its "
        f"{netlists(rows)}.", WIDTH, break_on_hyphens=False) + [""]
    header = ["corner", "mode", "offset (mV)"] + [column.heading for column in OFFSET_COLUMNS]
    lines += simple_table("input held away from vcm by the offset", header, body)
    lines += verdict_table(folder)
    replace_section(document, "offsets", lines)


# 1000-sample yield run
def sample_figures(folder):
    samples = sorted((folder / "spec" / "yield").glob("*_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise ReportError(f"{folder} holds no yield sample")
    names = ("trimmable", "brackets", "untrimmed_db", "code0_db", "code15_db", "code0_nominal_db",
             "code15_nominal_db")
    result = []
    for sample in samples:
        found = run_figures(folder, "yield", sample.name)
        absent = [name for name in names if name not in found]
        if absent:
            raise ReportError(f"{sample} printed no {', '.join(absent)}")
        result.append(found)
    return [sample.name for sample in samples], result


def signed_row(rows, name):
    matches = [row for row in rows if row["row"] == name]
    if len(matches) != 1:
        raise ReportError(f"values.csv holds {len(matches)} lines for {name}, expected one")
    count = re.search(r"mean of (\d+) samples", matches[0]["where"])
    if not count:
        raise ReportError(f"values.csv gives no sample count for {name}")
    return float(matches[0]["value"]), int(count.group(1)), matches[0]["netlist"]


def mc(folder, command, document):
    date, seconds = run_facts(folder)
    rows = values(folder)
    labels, samples = sample_figures(folder)
    count = len(samples)

    # signoff's own means must agree with the per-sample figures read here
    summary = {}
    for row, figure in (("trim_yield", "trimmable"), ("trim_bracket", "brackets")):
        mean, expected, netlist = signed_row(rows, row)
        if expected != count:
            raise ReportError(f"{row} is the mean of {expected} samples, but {count} sample folders were read")
        share = statistics.fmean(sample[figure] for sample in samples)
        if not math.isclose(share, mean, abs_tol=1e-9):
            raise ReportError(f"{row} is {mean} in values.csv, {share} from the samples")
        summary[row] = (share, netlist_name(netlist))

    nominal = {}
    for name in ("code0_nominal_db", "code15_nominal_db"):
        spread = {round(sample[name], 6) for sample in samples}
        if len(spread) != 1:
            raise ReportError(f"{name} differs between samples ({min(spread)} to {max(spread)} dB), "
                              "so mismatch was not off in the nominal deck")
        nominal[name] = spread.pop()

    untrimmed = [sample["untrimmed_db"] for sample in samples]
    mean, sigma = statistics.fmean(untrimmed), statistics.stdev(untrimmed)
    low, high = sorted(nominal.values())
    outside = [label.rsplit("_", 1)[1] for label, sample in zip(labels, samples) if not sample["trimmable"]]
    open_bracket = [label.rsplit("_", 1)[1] for label, sample in zip(labels, samples) if not sample["brackets"]]

    def db(value):
        return f"{value:+.3f} dB"

    table = [
        ["samples", f"{count}"],
        ["share trimmable (trim_yield, at least 0.95)", f"{summary['trim_yield'][0]:.3f}"],
        ["share whose own codes 0 and 15 bracket zero (trim_bracket)", f"{summary['trim_bracket'][0]:.3f}"],
        ["untrimmed imbalance at code 8, mean", db(mean)],
        ["untrimmed imbalance at code 8, sigma", f"{sigma:.3f} dB"],
        ["untrimmed imbalance at code 8, least and greatest", f"{db(min(untrimmed))} and {db(max(untrimmed))}"],
        ["code 0 imbalance without mismatch", db(nominal["code0_nominal_db"])],
        ["code 15 imbalance without mismatch", db(nominal["code15_nominal_db"])],
        ["distance from the mean to the nearer end, in sigma",
         f"{min(mean - low, high - mean) / sigma:.2f}"],
        ["sample's own code 0 imbalance, mean and sigma",
         f"{db(statistics.fmean(s['code0_db'] for s in samples))}, "
         f"{statistics.stdev(s['code0_db'] for s in samples):.3f} dB"],
        ["sample's own code 15 imbalance, mean and sigma",
         f"{db(statistics.fmean(s['code15_db'] for s in samples))}, "
         f"{statistics.stdev(s['code15_db'] for s in samples):.3f} dB"],
        ["samples not trimmable", ", ".join(outside) or "none"],
        ["samples whose own codes do not bracket zero", ", ".join(open_bracket) or "none"],
    ]
    lines = textwrap.wrap(
        "This table is generated by doc/corners.py from the output of ``make mc``, which ran "
        f"``{command}`` on {date} in {seconds} s of wall time, on the {summary['trim_yield'][1]} of "
        "balun_core with signoff's fixed seeds.", WIDTH, break_on_hyphens=False) + [""]
    lines += simple_table(f"{count}-sample yield run at slow_cold", ["figure", "value"], table)
    replace_section(document, "mc", lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", choices=("crossings", "mc", "offsets"))
    parser.add_argument("folder", type=Path)
    parser.add_argument("--command", required=True, help="the signoff sim command that made the folder")
    parser.add_argument("--document", type=Path, default=DOCUMENT, help="the page to rewrite")
    arguments = parser.parse_args()
    try:
        report = {"crossings": crossings, "mc": mc, "offsets": offsets}[arguments.run]
        report(arguments.folder.resolve(), arguments.command, arguments.document)
    except (ReportError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"corners: error: {error}", file=sys.stderr)
        return 2
    print(f"corners: {arguments.document} updated from {arguments.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
