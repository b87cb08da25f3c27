import sys
from pathlib import Path

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.bands import BANDS_MHZ, band_figures, band_lines  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.loop import read_ac  # noqa: E402
from measure.sweep import TRIM_CODES  # noqa: E402

MODES = ((0, ""), (1, "lp_"))

# the deck steps these pins itself, so a run parameter of the same name would be ignored
OWN_PINS = ("code", "en", "lp")


def main():
    clash = [name for name in OWN_PINS if name in deck.run_parameters()]
    if clash:
        deck.fail(f"the band bench sets {', '.join(clash)} itself and takes no such run parameter")
    directory = Path(deck.environment("SIGNOFF_DIR"))

    try:
        deck.simulate("band", deck.body("band.sp"))
        lines = []
        for level, prefix in MODES:
            sweeps = {code: [read_ac(directory / f"band_lp{level}_{code:02d}_{part}.txt")
                             for part in ("sweep", "points")]
                      for code in TRIM_CODES}
            for mhz in BANDS_MHZ:
                lines += band_lines(prefix, mhz, band_figures(sweeps, mhz * 1e6))
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)

    print("\n".join(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}"
                    for name, value in lines))


if __name__ == "__main__":
    main()
