import cmath
import math
import subprocess
import sys
from pathlib import Path

import deck

sys.path.insert(0, str(deck.ROOT))
sys.path.insert(0, str(deck.ROOT / "model"))
import icarus  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.model import tail_currents  # noqa: E402
from measure.wiring import read_capacitance  # noqa: E402

SCHEMATIC = deck.ROOT / "spice" / "balun_core.spice"
FREQ = 433e6
START, STOP = 10e-9, 30e-9
SIDES = ("p", "n")

HALF = ["out_p_v", "out_n_v", "tail_p_ua", "tail_n_ua", "split_p_sink_ua", "split_n_sink_ua", "vlim",
        "limit_full_scale_ua", "limit_gm_ms", "injection_error_p", "injection_error_n"]
HALF += [f"{name}_{side}_{part}" for name in ("gm1", "y3", "yo", "mix", "share") for side in SIDES
         for part in ("re", "im")]
TRIMMED = ["tail_p_ua", "y3_p_re", "y3_p_im"]
DAC = [f"iout_ua_code{code}" for code in range(16)]
COUPLING = ["coupling_re", "coupling_im"]

# the input network from the pin to the signal gates, on the core under sign-off with the source at vcm
COUPLING_CONTROL = f"""
.control
ac lin 1 {FREQ!r} {FREQ!r}
let coupling = v(xdut.in_g) / v(in)
let value = real(coupling)
echo "coupling_re = $&value"
let value = imag(coupling)
echo "coupling_im = $&value"
.endc
"""


def block(file_name, code=None):
    """A plain block deck as a body for deck.simulate, which supplies the blocks and the fixture."""
    lines = deck.body(file_name).splitlines()[1:]
    lines = [line for line in lines
             if not line.lower().startswith((".include spice/", ".include bench/")) and line.strip().lower() != ".end"]
    if code is not None:
        # a later .param wins in ngspice
        lines.append(f".param code={code}")
    return "\n".join(lines)


def netlist_part(file_name):
    """The circuit of a core deck without its .control block, as a body for deck.simulate."""
    body = block(file_name)
    return body[:body.lower().index(".control")]


def subcircuit_lines(text, name):
    lines, inside = [], False
    for line in text.lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[0] == ".ends":
            break
        if inside:
            lines.append(" ".join(words))
    return lines


def output_wiring(path):
    """The extracted capacitance on outp and outn, none on the schematic, which draws no wiring."""
    netlist = subcircuit_lines(Path(path).read_text(), "balun_core")
    if netlist and netlist == subcircuit_lines(SCHEMATIC.read_text(), "balun_core"):
        return {"outp": 0.0, "outn": 0.0}
    return read_capacitance(path, ["outp", "outn"])


def run(command, directory, what):
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise deck.SimulationError(f"{what} did not finish in 10 minutes")
    if result.returncode != 0:
        message = (result.stderr or result.stdout).strip().splitlines()
        raise deck.SimulationError(f"{what} failed: {message[-1] if message else f'exit {result.returncode}'}")
    return result.stdout


def measure(directory, file_name):
    output = run([sys.executable, "-m", "measure", "tran", str(directory / file_name), "--freq", str(FREQ),
                  "--start", str(START), "--stop", str(STOP)], deck.ROOT, f"measure tran {file_name}")
    return deck.figures(output, ["gain_db", "imbalance_db", "phase_error_deg", "in_mv"])


def main():
    directory = Path(deck.environment("SIGNOFF_DIR"))
    try:
        icarus.check_tools()

        # block benches on the schematic blocks
        half = deck.figures(deck.simulate("block_half", block("block_half.sp"), netlist=SCHEMATIC), HALF)
        ends = {code: deck.figures(deck.simulate(f"block_half_code{code}", block("block_half.sp", code),
                                                 netlist=SCHEMATIC), TRIMMED)
                for code in (0, 15)}
        dac = deck.figures(deck.simulate("block_trim_dac", block("block_trim_dac.sp"), netlist=SCHEMATIC), DAC)
        wiring = output_wiring(deck.environment("SIGNOFF_NETLIST"))
        coupling = deck.figures(deck.simulate("coupling", netlist_part("ac.sp") + COUPLING_CONTROL), COUPLING)

        # parameters
        parameters = model_parameters(half, ends, dac, wiring, coupling)
        (directory / "balun_parameters.txt").write_text(
            "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))

        # transistors: the extracted core at code 8, as the tran433 bench
        deck.simulate("tran433", block("tran433.sp"))
        transistors = measure(directory, "tran433.txt")

        # model at every code, driven at the transistor run's input amplitude
        image = icarus.compile_bench("sine_tb.sv", parameters, directory)
        codes = {}
        for code in range(16):
            icarus.run(["vvp", "-n", str(image), f"+amplitude={transistors['in_mv'] * 1e-3!r}", f"+code={code}",
                        f"+file=model_{code:02d}.txt"], directory)
            codes[code] = measure(directory, f"model_{code:02d}.txt")
        model = codes[8]
    except (deck.SimulationError, MeasureError, OSError) as error:
        deck.fail(error)

    gain_error = abs(model["gain_db"] - transistors["gain_db"])
    factor = complex(parameters["coupling_re"], parameters["coupling_im"])
    lines = [
        f"gain_error_db = {gain_error:.6f}",
        f"model_gain_db = {model['gain_db']:.6f}",
        f"transistor_gain_db = {transistors['gain_db']:.6f}",
        f"imbalance_db = {model['imbalance_db']:.6f}",
        f"transistor_imbalance_db = {transistors['imbalance_db']:.6f}",
        f"in_mv = {transistors['in_mv']:.6f}",
        f"coupling_db = {20 * math.log10(abs(factor)):.6f}",
        f"coupling_deg = {math.degrees(cmath.phase(factor)):.6f}",
    ]
    for side in SIDES:
        conductance, capacitance = pole(parameters, side)
        lines.append(f"pole_{side}_mhz = {conductance / capacitance / (2 * math.pi) / 1e6:.3f}")
        gm1 = abs(complex(parameters[f"gm1_{side}_re"], parameters[f"gm1_{side}_im"]))
        lines.append(f"gm1_{side}_ms = {gm1 * 1e3:.6f}")
        lines.append(f"conductance_{side}_ms = {conductance * 1e3:.6f}")
        lines.append(f"capacitance_{side}_ff = {capacitance * 1e15:.3f}")
        lines.append(f"wiring_{side}_ff = {parameters[f'c_wire_{side}'] * 1e15:.3f}")
    lines += [f"imbalance_code{code}_db = {figures['imbalance_db']:.6f}" for code, figures in codes.items()]
    lines.append(f"vlim_mv = {parameters['vlim'] * 1e3:.3f}")
    lines.append(f"y3_exponent = {parameters['y3_exponent']:.6f}")
    lines.append(f"g_mix_ms = {parameters['g_mix'] * 1e3:.6f}")
    lines.append(f"y_share_ms = {parameters['y_share'] * 1e3:.6f}")
    for name in ("out_p_v", "out_n_v", "tail_p_ua", "tail_n_ua", "split_p_sink_ua", "split_n_sink_ua",
                 "injection_error_p", "injection_error_n"):
        lines.append(f"{name} = {half[name]:.6f}")
    print("\n".join(lines))


def model_parameters(half, ends, dac, wiring, coupling):
    omega = 2 * math.pi * FREQ
    parameters = {"freq_hz": FREQ, "vlim": half["vlim"], **coupling}
    for name in ("gm1", "y3", "yo"):
        for side in SIDES:
            for part in ("re", "im"):
                parameters[f"{name}_{side}_{part}"] = half[f"{name}_{side}_{part}"]

    # outn's splitting ota takes the input on its inverting pin, and the model's gm1_n is seen from that pin
    for part in ("re", "im"):
        parameters[f"gm1_n_{part}"] = -half[f"gm1_n_{part}"]

    # the fixture is alike on both sides
    parameters["g_mix"] = (half["mix_p_re"] + half["mix_n_re"]) / 2
    parameters["c_mix"] = (half["mix_p_im"] + half["mix_n_im"]) / 2 / omega
    parameters["c_wire_p"] = wiring["outp"]
    parameters["c_wire_n"] = wiring["outn"]
    parameters["y_share"] = (half["share_p_re"] + half["share_n_re"]) / 2

    # the real part of Y3 against the trimmed tail's current, fitted to the half circuit at codes 0 and 15
    dac = [dac[f"iout_ua_code{code}"] * 1e-6 for code in range(16)]
    tails = tail_currents(half["tail_p_ua"] * 1e-6, dac)
    parameters["y3_exponent"] = (math.log(ends[15]["y3_p_re"] / ends[0]["y3_p_re"]) / math.log(tails[15] / tails[0]))
    for code, current in enumerate(tails):
        parameters[f"i_tail_{code}"] = current
    return parameters


def pole(parameters, side):
    omega = 2 * math.pi * FREQ
    conductance = parameters[f"y3_{side}_re"] + parameters[f"yo_{side}_re"] + parameters["g_mix"]
    capacitance = ((parameters[f"y3_{side}_im"] + parameters[f"yo_{side}_im"]) / omega + parameters["c_mix"]
                   + parameters[f"c_wire_{side}"])
    return conductance, capacitance


if __name__ == "__main__":
    main()
