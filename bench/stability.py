import re
import sys
from pathlib import Path

from deck import ROOT, SimulationError, environment, fail, simulate

sys.path.insert(0, str(ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.loop import loop_margin, read_ac, smallest_margin, sweep_loop_gain  # noqa: E402
from measure.wiring import read_capacitance  # noqa: E402

SCHEMATIC = ROOT / "spice" / "balun_core.spice"

# loop name, the output it is broken on, and its probe
LOOPS = (
    ("load_p_code0", "outp", "vloop_p"),
    ("load_p_code15", "outp", "vloop_p"),
    ("load_n", "outn", "vloop_n"),
)
FILES = {"load_p_code0": "p_code0", "load_p_code15": "p_code15", "load_n": "n_code8"}

# nets of the extracted core, named after the schematic's, and the loop's node that carries their wiring
WIRED = {
    "outp": "outp",
    "outn": "outn",
    "xload_p_mirror": "xdut.xload_p.mirror",
    "xload_n_mirror": "xdut.xload_n.mirror",
    "xsplit_p_mirror": "xdut.xsplit_p.mirror",
    "xsplit_n_mirror": "xdut.xsplit_n.mirror",
    "tail_p": "xdut.tail_p",
    "tail_n": "xdut.tail_n",
    "xsplit_p_tail": "xdut.xsplit_p.tail",
    "xsplit_n_tail": "xdut.xsplit_n.tail",
}


def main():
    try:
        wiring = read_capacitance(environment("SIGNOFF_NETLIST"), WIRED)

        # the extracted wiring goes to ground on the schematic's nodes, a coupling capacitor included
        body = [(ROOT / "bench" / "stability.sp").read_text()]
        body += [f"cwire_{index} {WIRED[net]} 0 {value:.6g}" for index, (net, value) in enumerate(wiring.items())]
        simulate("stability", "\n".join(body), netlist=SCHEMATIC)

        # ngspice falls back to a transient operating point without an error, so catch it here
        directory = Path(environment("SIGNOFF_DIR"))
        if re.search(r"transient op started", (directory / "stability.log").read_text(), re.IGNORECASE):
            raise SimulationError("the operating point took the transient fallback (see stability.log)")

        margins = {}
        for loop, node, probe in LOOPS:
            stem = directory / f"stability_{FILES[loop]}"
            voltage, current = read_ac(f"{stem}_voltage.txt"), read_ac(f"{stem}_current.txt")
            freq, gain = sweep_loop_gain(voltage, current, f"v({node})", f"i(v.xdut.{probe})")
            try:
                margins[loop] = loop_margin(freq, gain)
            except MeasureError as error:
                raise MeasureError(f"loop {loop}: {error}") from None
        _, smallest = smallest_margin({loop: margin.phase_margin_deg for loop, margin in margins.items()})
    except (SimulationError, MeasureError, OSError) as error:
        fail(str(error))

    lines = [f"phase_margin_deg = {smallest:.3f}"]
    lines += [f"pm_{loop}_deg = {margin.phase_margin_deg:.3f}" for loop, margin in margins.items()]
    lines += [f"ugf_{loop}_ghz = {margin.ugf_hz / 1e9:.4f}" for loop, margin in margins.items()]
    lines += [f"dc_loop_gain_{loop} = {margin.low_gain:.4f}" for loop, margin in margins.items()]
    lines += [f"wiring_{net}_ff = {value * 1e15:.3f}" for net, value in wiring.items()]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
