import math
import os
import subprocess
import sys
from pathlib import Path

import deck

# the 4 kohm mixer port loads each side with half its value
MIXER_HALF_OHM = 2e3

SCHEMATIC = deck.ROOT / "spice" / "balun_core.spice"
BIAS = ["split_p_sink_ua", "split_n_sink_ua", "split_pair_ratio", "split_mirror_ratio", "split_mirror_v"]

try:
    ota = deck.figures(deck.simulate("formula_ota", deck.body("formula_ota.sp"), netlist=SCHEMATIC),
                       ["gm1", "gm3", "go_split", "go_load"])
    deck.simulate("formula_core", deck.body("formula_core.sp"))

    # the splitting otas' systematic output current in the core, which the ota benches miss
    # the device probes need the schematic's names, so this deck always runs on the schematic
    bias = deck.figures(deck.simulate("formula_bias", deck.body("formula_bias.sp"), netlist=SCHEMATIC), BIAS)
except deck.SimulationError as error:
    deck.fail(error)

directory = Path(os.environ["SIGNOFF_DIR"])
# vcm through 10 kohm and from an ideal source, the ends of what the vcm pin allows
SOURCES = ("10k", "stiff")


# the fit starts 700 ns in, because the coupling's high-pass takes some hundreds of ns to forget the tone's start
def gain_from(source, column):
    wave = directory / f"formula_{source}.txt"
    result = subprocess.run([sys.executable, "-m", "measure", "gain", str(wave), "--freq", "10e6", "--start", "700e-9",
                             "--stop", "1200e-9", "--in", column], cwd=deck.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        deck.fail(result.stderr.strip())
    return deck.figures(result.stdout, ["gain_db"])["gain_db"]


conductance = ota["gm3"] + 1 / MIXER_HALF_OHM + ota["go_split"] + ota["go_load"]
formula = 20 * math.log10(2 * ota["gm1"] / conductance)

# the block's gain is the pin's; the signal gates and the otas' own differential input are printed beside it
readings = {}
for source in SOURCES:
    for place, column in (("pin", "v(in)"), ("gates", "v(xdut.in_g)"), ("across", "drive")):
        readings[f"gain_{place}_{source}_db"] = gain_from(source, column)

print(f"gain_error_db = {max(abs(readings[f'gain_pin_{source}_db'] - formula) for source in SOURCES):.6f}")
print(f"gain_formula_db = {formula:.6f}")
for name, value in readings.items():
    print(f"{name} = {value:.6f}")
for name in ("gm1", "gm3", "go_split", "go_load"):
    print(f"{name}_ms = {ota[name] * 1e3:.6f}")
for name in BIAS:
    print(f"{name} = {bias[name]:.6f}")
