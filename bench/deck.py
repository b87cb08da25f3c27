import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# same start-up as the sign-off tool's own runs, one thread a run
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set numdgt=10
"""

FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|"
                     r"singular matrix|could not find a valid modelname|no such vector",
                     re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# signoff's own variables; every other SIGNOFF_NAME is a parameter of the run (a row's at, a corner's params)
SETTINGS = {"corner", "process", "vdd", "temp", "res", "cap", "hbt", "seed", "dir", "netlist", "header"}
VALUE = re.compile(r"[-+0-9.eE]+[a-zA-Z]*")


class SimulationError(RuntimeError):
    pass


def fail(message):
    print(f"bench: error: {message}", file=sys.stderr)
    sys.exit(2)


# the input coupling must have settled, or a bench reads its own power-up
GATE_OFFSET_MV = 0.4


def check_gate_offsets(offsets):
    """Fail when v(in_g) - v(vcm_split), given in volts for each named moment, exceeds GATE_OFFSET_MV."""
    for moment, offset in offsets:
        if abs(offset) * 1e3 > GATE_OFFSET_MV:
            fail(f"in_g lies {offset * 1e3:.3f} mV from vcm_split {moment}, more than {GATE_OFFSET_MV} mV")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff")
    return value


def run_parameters():
    """The parameters that signoff set for this run, by lower-case name."""
    found = {}
    for key, value in sorted(os.environ.items()):
        if not key.startswith("SIGNOFF_"):
            continue
        name = key[len("SIGNOFF_"):].lower()
        if name in SETTINGS:
            continue
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name) or not VALUE.fullmatch(value.strip()):
            fail(f"cannot pass {key}={value!r} to a deck as a parameter")
        found[name] = value.strip()
    return found


def simulate(name, body, mismatch=True, netlist=None, minutes=10):
    """Write NAME.sp into the run folder around BODY, run ngspice on it and return its log.

    The run's parameters follow the body, because a later .param wins and every body holds its own
    defaults (en=1 lp=0 and the like).
    """
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = netlist or environment("SIGNOFF_NETLIST")

    lines = [f"* {name}", f".include {header}"]
    if not mismatch:
        # a later .param wins in ngspice, so this turns the sample's mismatch off
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f".include {netlist}", f".include {ROOT / 'bench' / 'fixture.sp'}", body]
    parameters = run_parameters()
    if parameters:
        lines += [f".param {parameter}={value}" for parameter, value in parameters.items()]

        # ngspice can lose one of the last parameters for each one defined twice, as signoff's own
        # deck runs allow for, so spares go last
        lines.append(".param " + " ".join(f"spare{number}=0" for number in range(100)))
    lines += [".end", ""]

    (directory / ".spiceinit").write_text(SPICEINIT)
    deck = directory / f"{name}.sp"
    deck.write_text("\n".join(lines))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} did not finish in {minutes} minutes")
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    problem = FAILURE.search(log)
    if result.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {reason} (see {name}.log)")
    return log


def figures(log, names):
    """The values that the deck echoed as 'name = number', which must all be there."""
    found = {match.group(1): float(match.group(2)) for match in FIGURE.finditer(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the deck printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def body(file_name):
    return (ROOT / "bench" / file_name).read_text()


def run_or_summarise(run, summarise, description, corner):
    """Run the bench for signoff, or, given a folder of its mismatch samples, print their summary.

    SUMMARISE takes the folder and the corner and returns the summary's title and lines.
    """
    if len(sys.argv) == 1:
        run()
        return
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", type=Path, help="the bench's run folders (spec/BENCH of a signoff sim run)")
    parser.add_argument("--corner", default=corner)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    arguments = parser.parse_args()

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from measure.errors import MeasureError
    try:
        title, lines = summarise(arguments.folder, arguments.corner)
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).stem}: error: {error}", file=sys.stderr)
        sys.exit(2)
    print(f"# {title}; made by: {arguments.command}")
    print("\n".join(lines))
