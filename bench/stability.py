import re
import sys
from pathlib import Path

from deck import ROOT, SimulationError, environment, fail, simulate

sys.path.insert(0, str(ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.loop import loop_margin, read_ac, smallest_margin, sweep_loop_gain  # noqa: E402

CELL = "balun_core"
BROKEN = "balun_core_loop"
BREAK = "inm_break"
PROBE = "vloop"
SWEEP = "dec 200 1meg 20g"

TRIM_PINS = ["trim3", "trim2", "trim1", "trim0"]
TRIM_ENDS = (0, 15)
RESET_CODE = 8

# unit amplitudes, as the loop-gain formula assumes
INJECTIONS = (("voltage", 1, 0), ("current", 0, 1))

BODY = """\
{core}

.param vcm=0.95 code={code} loop_vac={vac} loop_iac={iac}
vdd vdd 0 {{vdd}}
vref vcmref 0 {{vcm}}
vsig sig vcmref dc 0
iref 0 iref 50u
xdut in outp outn vcm iref trim3 trim2 trim1 trim0 vdd 0 {cell}
xfix sig in outp outn vcm vcmref 0 fixture
xtrim trim3 trim2 trim1 trim0 vdd 0 trim_drive code={{code}}

.control
ac {sweep}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v({net}) i(v.xdut.{probe})
.endc"""


class NetlistError(ValueError):
    pass


def subcircuit(text, name):
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"expected one '.subckt {name}' line, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        words = lines[end].lower().split()
        if words[:1] == [".ends"]:
            if words[1:2] not in ([], [name]):
                raise NetlistError(f"'.subckt {name}' is closed by '{lines[end].strip()}'")
            return lines[start : end + 1]
        if words[:1] == [".subckt"]:
            raise NetlistError(f"'.subckt {name}' holds a nested subcircuit, which is not handled")
    raise NetlistError(f"'.subckt {name}' has no .ends")


def instances(lines, cell):
    rows = [line.split() for line in lines]
    return [words for words in rows if words and words[0][0].lower() == "x" and words[-1].lower() == cell]


def loops(text):
    """Name, load OTA instance, output net and trim code of each loop, the trimmed side at both ends."""
    lines = subcircuit(text, CELL)

    # trim_dac trim3 trim2 trim1 trim0 vbn out vdd vss
    dacs = [words for words in instances(lines, "trim_dac") if [word.lower() for word in words[1:5]] == TRIM_PINS]
    if len(dacs) != 1:
        raise NetlistError(f"expected one trim_dac on the trim pins in {CELL}, found {len(dacs)}")
    tail = dacs[0][6]

    # ota_load inp inm out vbn tail vdd vss
    loads = instances(lines, "ota_load")
    if len(loads) != 2 or any(len(words) != 9 for words in loads):
        raise NetlistError(f"expected two ota_load instances of seven nodes in {CELL}")
    trimmed = [words for words in loads if words[5] == tail]
    if len(trimmed) != 1:
        raise NetlistError(f"expected one ota_load on the trimmed tail {tail}, found {len(trimmed)}")
    other = [words for words in loads if words[5] != tail]

    result = []
    for words in trimmed:
        name = words[0].lower().removeprefix("x")
        result += [(f"{name}_code{code}", words[0].lower(), words[3], code) for code in TRIM_ENDS]
    for words in other:
        result.append((words[0].lower().removeprefix("x"), words[0].lower(), words[3], RESET_CODE))
    return result


def broken_core(text, instance, net):
    """balun_core renamed, with INSTANCE's inverting input moved to a Tian probe on its output NET."""
    lines = subcircuit(text, CELL)
    hits = [i for i, line in enumerate(lines) if line.lower().split()[:1] == [instance]]
    if len(hits) != 1:
        raise NetlistError(f"expected one '{instance}' line in {CELL}, found {len(hits)}")
    index = hits[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise NetlistError(f"the '{instance}' line is continued, which is not handled")

    # instance inp inm out ...
    words = lines[index].split()
    if len(words) < 4:
        raise NetlistError(f"'{lines[index].strip()}' has fewer than three nodes")
    if words[2] != words[3]:
        raise NetlistError(f"'{instance}' has its inverting input on {words[2]}, not on its output {words[3]}")
    if words[3] != net:
        raise NetlistError(f"'{instance}' drives {words[3]}, expected {net}")
    if any(re.search(rf"\b{BREAK}\b", line, re.IGNORECASE) for line in lines):
        raise NetlistError(f"{CELL} already has a net named {BREAK}")
    words[2] = BREAK
    lines[index] = " ".join(words)

    # tian probe, voltage source from the output to the break, current source into the output
    lines[index + 1 : index + 1] = [
        f"{PROBE} {net} {BREAK} dc 0 ac {{loop_vac}}",
        f"iloop vss {net} dc 0 ac {{loop_iac}}",
    ]
    lines[0] = re.sub(rf"^(\s*\.subckt\s+){CELL}\b", rf"\g<1>{BROKEN}", lines[0], flags=re.IGNORECASE)
    lines[-1] = f".ends {BROKEN}"
    return "\n".join(lines)


def measure_loop(text, loop, instance, net, code):
    core = broken_core(text, instance, net)
    directory = Path(environment("SIGNOFF_DIR"))
    sweeps = {}
    for injection, vac, iac in INJECTIONS:
        name = f"stability_{loop}_{injection}"
        body = BODY.format(core=core, code=code, vac=vac, iac=iac, cell=BROKEN, sweep=SWEEP, name=name,
                           net=net, probe=PROBE)
        log = simulate(name, body)

        # ngspice falls back to a transient operating point without an error, so catch it here
        if re.search(r"transient op started", log, re.IGNORECASE):
            raise SimulationError(f"{name}: the operating point took the transient fallback (see {name}.log)")
        sweeps[injection] = read_ac(directory / f"{name}.txt")

    freq, gain = sweep_loop_gain(sweeps["voltage"], sweeps["current"], f"v({net})", f"i(v.xdut.{PROBE})")
    try:
        return loop_margin(freq, gain)
    except MeasureError as error:
        raise MeasureError(f"loop {loop}: {error}") from None


def main():
    try:
        text = Path(environment("SIGNOFF_NETLIST")).read_text()
        margins = {loop: measure_loop(text, loop, instance, net, code) for loop, instance, net, code in loops(text)}
        _, smallest = smallest_margin({loop: margin.phase_margin_deg for loop, margin in margins.items()})
    except (NetlistError, SimulationError, MeasureError, OSError) as error:
        fail(str(error))

    lines = [f"phase_margin_deg = {smallest:.3f}"]
    lines += [f"pm_{loop}_deg = {margin.phase_margin_deg:.3f}" for loop, margin in margins.items()]
    lines += [f"ugf_{loop}_ghz = {margin.ugf_hz / 1e9:.4f}" for loop, margin in margins.items()]
    lines += [f"dc_loop_gain_{loop} = {margin.low_gain:.4f}" for loop, margin in margins.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
