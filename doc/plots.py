"""Draw the datasheet's plots from a run of the ac and trim benches on the extracted core."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.waveform import parse_table, read_text  # noqa: E402

CORNERS = {
    "tt": "tt, 1.80 V, 27 C",
    "slow_cold": "slow_cold, ss, 1.62 V, -40 C",
    "slow_hot": "slow_hot, ss, 1.62 V, 85 C",
    "fast_hot": "fast_hot, ff, 1.98 V, 85 C",
}
COLOURS = {"tt": "#222222", "slow_cold": "#1f5fbf", "slow_hot": "#c0392b", "fast_hot": "#2e8b57"}
CODES = range(16)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?\d+(?:\.\d+)?)$")
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class PlotError(RuntimeError):
    pass


def command(out):
    return ["signoff", "sim", "signoff/balun.toml", "ac", "trim", "--corner", ",".join(CORNERS),
            "-j", "2", "--out", str(out)]


# run folder
def read_response(run, corner):
    """Frequency, differential gain (dB) and signed phase error (deg) that bench/ac.sp wrote."""
    path = Path(run) / "spec" / "ac" / corner / "ac_response.txt"
    try:
        table = parse_table(read_text(path), str(path), scale="frequency", min_rows=10)
        return table.scale, table.column("gain"), table.column("phase_error_deg")
    except MeasureError as error:
        raise PlotError(str(error)) from None


def read_figures(path):
    """Every 'name = number' line of a command bench's log; any other line is an error."""
    try:
        text = read_text(path)
    except MeasureError as error:
        raise PlotError(str(error)) from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            raise PlotError(f"{path}: line {number}: not a figure: {line.strip()!r}")
        values[match[1]] = float(match[2])
    return values


def trim_curve(run, corner):
    """Imbalance (dB) at codes 0 to 15, as the trim bench printed them."""
    path = Path(run) / "spec" / "trim" / corner / "command.log"
    values = read_figures(path)
    missing = [str(code) for code in CODES if f"imbalance_code{code}_db" not in values]
    if missing:
        raise PlotError(f"{path}: no imbalance for code {', '.join(missing)}")
    return [values[f"imbalance_code{code}_db"] for code in CODES]


# drawings
def draw_response(run, images):
    import matplotlib.pyplot as plt

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, dpi=100)
    for corner, label in CORNERS.items():
        frequency, gain, phase = read_response(run, corner)
        gain_axes.semilogx(frequency, gain, color=COLOURS[corner], linewidth=1.2, label=label)
        phase_axes.semilogx(frequency, phase, color=COLOURS[corner], linewidth=1.2)
    for axes in (gain_axes, phase_axes):
        axes.axvline(433e6, color="#888888", linewidth=0.8, linestyle=":")
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.set_ylabel("differential gain (dB)")
    gain_axes.legend(fontsize=8, loc="lower left")
    phase_axes.set_ylabel("phase error (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    phase_axes.set_xlim(1e6, 1e10)
    gain_axes.set_title("balun_core, extracted, trim code 8", fontsize=10)
    return save(figure, images / "response.png")


def draw_trim(run, images):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, label in CORNERS.items():
        axes.plot(list(CODES), trim_curve(run, corner), marker="o", markersize=3, linewidth=1.0,
                  color=COLOURS[corner], label=label)
    axes.axhline(0, color="#888888", linewidth=0.8)
    axes.axvline(8, color="#888888", linewidth=0.8, linestyle=":")
    axes.set_xticks(list(CODES))
    axes.set_xlabel("trim code")
    axes.set_ylabel("imbalance at 433 MHz, outp over outn (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("balun_core, extracted, no mismatch", fontsize=10)
    return save(figure, images / "trim.png")


def draw_layout(gds, images):
    # klayout's python module lives under PYTHON_EXE, which need not be the python running this
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set, so klayout's python module cannot be found")
    if not Path(gds).is_file():
        raise PlotError(f"{gds}: no such file (make layout writes it)")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    path = images / "layout.png"
    result = subprocess.run([python, str(ROOT / "doc" / "layout_picture.py"), str(gds), str(layers), str(path)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"layout picture failed: {result.stderr.strip() or result.stdout.strip()}")
    if result.stdout.strip():
        print(result.stdout.strip())
    shrink(path)
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    import matplotlib.pyplot as plt

    plt.close(figure)
    shrink(path)
    return path


def shrink(path):
    # a palette of 64 colours keeps each picture well under 100 kB
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "plots", help="run folder")
    parser.add_argument("--images", type=Path, default=ROOT / "doc" / "plots", help="folder for the PNGs")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "balun_core.gds")
    parser.add_argument("--no-sim", action="store_true", help="draw from the run already in --out")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.no_sim:
            print(" ".join(command(arguments.out)), flush=True)
            result = subprocess.run(command(arguments.out), cwd=ROOT)
            if result.returncode != 0:
                raise PlotError(f"signoff sim ended with exit code {result.returncode}")
        arguments.images.mkdir(parents=True, exist_ok=True)
        paths = [draw_response(arguments.out, arguments.images), draw_trim(arguments.out, arguments.images),
                 draw_layout(arguments.gds, arguments.images)]
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 2

    for path in paths:
        print(f"{path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
