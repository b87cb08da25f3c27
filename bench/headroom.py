import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import deck

sys.path.insert(0, str(deck.ROOT))

from measure import MeasureError  # noqa: E402
from measure.headroom import EdgeOutsideSweep, interpolate_at, read_sweep, saturation_margins, window  # noqa: E402

CORE = deck.ROOT / "spice" / "balun_core.spice"
BODY = deck.ROOT / "bench" / "headroom.sp"
PLAIN_DECK = deck.ROOT / "bench" / "tran433.sp"
DUT = "xdut"
CODE = 8
STEP = 0.005
FIRST_SWEEP = (0.6, 1.3)
WIDE_START = 0.3
TERMINALS = ("v(outp)", "v(outn)", "i(vdd)")
AGREEMENT_MV = 1.0
AGREEMENT_CURRENT = 0.01
OTA_CELLS = ("ota_split", "ota_load")
DAC_CELL = "trim_dac"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
FIRST_FINGER = "f0"
SPLIT = ("w", "ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    cell: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    instances: tuple[Instance, ...]

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        deck.fail(f"{self.name or 'the bench'} has no instance {name}")

    def devices(self):
        return [instance for instance in self.instances if MOS.match(instance.cell)]


@dataclass(frozen=True)
class Device:
    path: str
    model: str

    def probe(self, parameter):
        return f"@m.{DUT}.{self.path}{FIRST_FINGER}.m{self.model}[{parameter}]"


# netlist reading
def logical_lines(path):
    lines = []
    for raw in path.read_text().lower().splitlines():
        text = re.sub(r"\s[$;].*", "", raw).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_cells(path, cells=None):
    """Every subcircuit in PATH and in the files it includes, and its top-level instances under ''."""
    cells = {"": Cell("", (), ())} if cells is None else cells
    name, ports, instances = None, (), []
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".include":
            read_cells((path.parent / tokens[1].strip("'\"")).resolve(), cells)
        elif tokens[0] == ".subckt":
            name, ports, instances = tokens[1], tuple(t for t in tokens[2:] if "=" not in t), []
        elif tokens[0] == ".ends":
            cells[name] = Cell(name, ports, tuple(instances))
            name = None
        elif tokens[0].startswith("x"):
            positional = [token for token in tokens if "=" not in token]
            instance = Instance(positional[0], tuple(positional[1:-1]), positional[-1])
            if name is None:
                top = cells[""]
                cells[""] = Cell("", (), top.instances + (instance,))
            else:
                instances.append(instance)
    return cells


def finger_netlist(path, lines=None):
    """The schematic under PATH as one text, each MOS of nf fingers written as nf single fingers.

    Magic extracts every finger as a device of its own, and the kit's model gives a device of nf
    fingers a slightly different current from nf single fingers, so the sweep takes them single.
    """
    lines = [] if lines is None else lines
    for line in logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".include":
            finger_netlist((path.parent / tokens[1].strip("'\"")).resolve(), lines)
            continue
        positional = [token for token in tokens if "=" not in token]
        if not (tokens[0].startswith("x") and MOS.match(positional[-1])):
            lines.append(line)
            continue
        parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
        try:
            count = int(parameters.get("nf", "1"))
            single = {key: float(parameters[key]) / count for key in SPLIT if key in parameters}
        except ValueError:
            deck.fail(f"{path.name}: cannot split '{line}' into fingers")
        parameters.update({key: f"{value:.6g}" for key, value in single.items()}, nf="1")
        for finger in range(count):
            name = positional[0] + (FIRST_FINGER if finger == 0 else f"f{finger}")
            lines.append(" ".join([name] + positional[1:] + [f"{key}={value}" for key, value in parameters.items()]))
    return lines


def pins_of(cells, instance):
    cell = cells.get(instance.cell) or deck.fail(f"no subcircuit {instance.cell} for {instance.name}")
    if len(instance.nodes) != len(cell.ports):
        deck.fail(f"{instance.name} has {len(instance.nodes)} nodes, {cell.name} has {len(cell.ports)} ports")
    return dict(zip(cell.ports, instance.nodes))


# signal-path devices
def ota_devices(cells, core):
    found = []
    for instance in core.instances:
        if instance.cell not in OTA_CELLS:
            continue
        pins_of(cells, instance)
        cell = cells[instance.cell]

        # a device with drain and source on one net is a capacitor, not part of the path
        devices = [device for device in cell.devices() if device.nodes[0] != device.nodes[2]]
        names = {device.name for device in devices}
        missing = [name for name in ("xm1", "xm2", "xm3", "xm4") if name not in names]
        if not any(name.startswith("xt") for name in names):
            missing.append("tail units xt*")
        if missing:
            deck.fail(f"{cell.name} has no {', '.join(missing)}")
        found += [Device(f"{instance.name}.{device.name}", device.cell) for device in devices]
    if not found:
        deck.fail(f"balun_core places none of {', '.join(OTA_CELLS)}")
    return found


def trim_level(core, net):
    if net == "vdd":
        return 1
    if net == "vss":
        return 0
    bit = re.fullmatch(r"trim(\d)", net)
    if bit and net in core.ports:
        return (CODE >> int(bit.group(1))) & 1
    deck.fail(f"cannot tell the level of trim net {net} at code {CODE}")


def dac_devices(cells, core):
    """The steering switches into out that are on at the code, and the segments behind them."""
    switches, segments = [], []
    for instance in core.instances:
        if instance.cell != DAC_CELL:
            continue
        cell = cells[DAC_CELL]
        pins = pins_of(cells, instance)
        levels = {port: trim_level(core, net) for port, net in pins.items() if re.fullmatch(r"trim\d", port)}
        devices = cell.devices()

        count = len(segments)
        for switch in (device for device in devices if device.nodes[0] == "out"):
            gate = switch.nodes[1]
            if gate not in levels:
                deck.fail(f"{cell.name}.{switch.name} has its gate on {gate}, not on a trim pin")
            if not levels[gate]:
                continue
            behind = [device for device in devices if device.nodes[0] == switch.nodes[2]]
            if not behind:
                deck.fail(f"{cell.name}.{switch.name} has no segment on {switch.nodes[2]}")
            switches.append(Device(f"{instance.name}.{switch.name}", switch.cell))
            segments += [Device(f"{instance.name}.{device.name}", device.cell) for device in behind]
        if len(segments) == count:
            deck.fail(f"no segment of {instance.name} reaches out at code {CODE}")
    if not segments:
        deck.fail(f"balun_core places no {DAC_CELL}")
    return switches, segments


# watched nodes
def watched_nodes(cells, core, dut):
    bench_pins = pins_of(cells, dut)

    def net(path, local):
        pins = pins_of(cells, core.instance(path))
        if local not in pins:
            return f"v({DUT}.{path}.{local})"
        outer = pins[local]
        return f"v({bench_pins[outer]})" if outer in bench_pins else f"v({DUT}.{outer})"

    def pair_source(path):
        return net(path, cells[core.instance(path).cell].instance("xm1").nodes[2])

    def mirror_diode(path):
        return net(path, cells[core.instance(path).cell].instance("xm3").nodes[0])

    return {
        "split_tail_v": pair_source("xsplit_p"),
        "load_tail_p_v": pair_source("xload_p"),
        "load_tail_n_v": pair_source("xload_n"),
        "split_mirror_v": mirror_diode("xsplit_p"),
        "load_mirror_v": mirror_diode("xload_p"),
    }


# deck
def bench_vcm():
    """The run's own vcm where signoff sets one, else the plain decks' default."""
    given = deck.run_parameters().get("vcm")
    if given is not None:
        try:
            return float(given)
        except ValueError:
            deck.fail(f"vcm={given} is not a plain number of volts")
    for line in logical_lines(PLAIN_DECK):
        match = re.search(r"\svcm=([-+0-9.e]+)(?:\s|$)", line) if line.startswith(".param") else None
        if match:
            return float(match.group(1))
    deck.fail(f"{PLAIN_DECK.name} sets no .param vcm")


def control(vectors, start, stop, file_name):
    # one save line for each vector keeps every control line short
    lines = [".control"] + [f"save {vector}" for vector in vectors]
    lines += [
        f"dc vref {start:.3f} {stop:.3f} {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {file_name} {' '.join(vectors)}",
        ".endc",
    ]
    return "\n".join(lines)


def run(name, vcm, vectors, start, stop, netlist=None):
    parameters = f".param vcm={vcm} offset=0 code={CODE} en=1 lp=0"
    text = "\n".join([parameters, deck.body(BODY.name), control(vectors, start, stop, f"{name}.txt")])
    try:
        deck.simulate(name, text, netlist=netlist)
    except deck.SimulationError as error:
        deck.fail(str(error))

    sweep = read_sweep(Path(deck.environment("SIGNOFF_DIR")) / f"{name}.txt")
    missing = [vector for vector in vectors if vector.lower() not in sweep.names]
    if missing:
        raise MeasureError(f"{sweep.source}: no column {', '.join(missing)}")
    grid = start + STEP * np.arange(sweep.scale.size)
    if abs(sweep.scale[-1] - stop) > STEP / 2 or np.max(np.abs(sweep.scale - grid)) > STEP / 100:
        raise MeasureError(f"{sweep.source}: the sweep is not {start:g} to {stop:g} V in {STEP * 1000:g} mV steps")
    return sweep


def agreement(schematic, signed):
    if signed.scale.shape != schematic.scale.shape or np.max(np.abs(signed.scale - schematic.scale)) > STEP / 100:
        raise MeasureError(f"{signed.source}: its sweep points differ from {schematic.source}")
    error_mv = 1000 * max(np.max(np.abs(signed.column(name) - schematic.column(name))) for name in TERMINALS[:2])
    supply = schematic.column("i(vdd)")
    current = np.max(np.abs(signed.column("i(vdd)") - supply)) / np.max(np.abs(supply))
    if error_mv > AGREEMENT_MV or current > AGREEMENT_CURRENT:
        raise MeasureError(f"the netlist under sign-off moves the dc point by {error_mv:.3g} mV and "
                           f"{100 * current:.3g}% of supply current from the schematic's, so the "
                           f"schematic's margins do not stand for it")
    return float(error_mv)


def main():
    vcm = bench_vcm()
    vdd = float(deck.environment("SIGNOFF_VDD"))
    cells = read_cells(CORE)
    core = cells.get("balun_core") or deck.fail(f"{CORE.name} defines no balun_core")
    dut = read_cells(BODY)[""].instance(DUT)

    # the steering switches work in triode by design (a few mV from segment to out) and never reach
    # vdsat, so only their drop is printed and the segments behind them, whose vds includes it, are judged
    saturated = ota_devices(cells, core)
    switches, segments = dac_devices(cells, core)
    saturated += segments
    names = [device.path for device in saturated]
    voltages = watched_nodes(cells, core, dut)
    vectors = [device.probe(parameter) for device in saturated + switches for parameter in ("vds", "vdsat")]
    vectors += list(voltages.values())

    # sweep, widened once when the window reaches an end
    fingers = Path(deck.environment("SIGNOFF_DIR")) / "headroom_fingers.spice"
    fingers.write_text("\n".join(finger_netlist(CORE)) + "\n")
    try:
        for start, stop in (FIRST_SWEEP, (WIDE_START, vdd)):
            sweep = run(f"headroom_{start * 1000:.0f}_{stop * 1000:.0f}", vcm, vectors + list(TERMINALS),
                        start, stop, netlist=str(fingers))
            margins = saturation_margins([sweep.column(device.probe("vds")) for device in saturated],
                                         [sweep.column(device.probe("vdsat")) for device in saturated])
            try:
                found = window(sweep.scale, margins, names, vcm)
                break
            except EdgeOutsideSweep:
                if (start, stop) != FIRST_SWEEP:
                    raise
        at_vcm = interpolate_at(sweep.scale, margins, vcm)
        drops = interpolate_at(sweep.scale, np.abs([sweep.column(device.probe("vds")) for device in switches]), vcm)
        levels = interpolate_at(sweep.scale, [sweep.column(vector) for vector in voltages.values()], vcm)

        # the probes need the schematic's device names, which extraction renumbers, so the netlist
        # under sign-off is swept as well and must give the schematic's dc point at its terminals
        signed = run("headroom_netlist", vcm, list(TERMINALS), start, stop)
        error_mv = agreement(sweep, signed)
    except MeasureError as error:
        deck.fail(str(error))

    worst = int(np.argmin(at_vcm))
    figures = {
        "cm_margin_mv": found.cm_margin_mv,
        "window_low_v": found.low_v,
        "window_high_v": found.high_v,
        "worst_margin_mv": 1000 * at_vcm[worst],
        **dict(zip(voltages, levels)),
        "switch_vds_mv": 1000 * float(np.max(drops)),
        "netlist_dc_error_mv": error_mv,
    }
    print("\n".join(f"{name} = {value:.6f}" for name, value in figures.items()))
    print(f"# low edge set by {found.low_device}")
    print(f"# high edge set by {found.high_device}")
    print(f"# worst at vcm {vcm:g} V is {names[worst]}")


if __name__ == "__main__":
    main()
