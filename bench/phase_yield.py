import argparse
import sys
from pathlib import Path

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.phase_yield import (MODES, YIELD_NAMES, distribution_report, read_points,  # noqa: E402
                                 sample_figures, sample_folders, trimmed)


def run():
    # one ngspice run a sample: the 16 codes in power saving, then in normal mode
    try:
        points = read_points(deck.simulate("phase_yield", deck.body("phase_yield.sp")))
        if sorted(points) != sorted(MODES.values()):
            raise MeasureError(f"the deck swept {', '.join(sorted(points))}, not {', '.join(sorted(MODES.values()))}")
        modes = {prefix: trimmed(points[label]) for prefix, label in MODES.items()}
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)

    for prefix, mode in modes.items():
        print(f"{prefix}within = {mode.within}")
        print(f"{prefix}phase_deg = {mode.phase_deg:.6f}")
        print(f"{prefix}best_code = {mode.best_code}")
        print(f"{prefix}imbalance_db = {mode.imbalance_db:.6f}")


def summary(folder, corner, command):
    try:
        samples = [sample_figures(sample, YIELD_NAMES) for sample in sample_folders(folder, corner)]
        lines = distribution_report(samples)
    except MeasureError as error:
        print(f"phase-yield: error: {error}", file=sys.stderr)
        sys.exit(2)
    print(f"# phase error at each sample's best trim code, 433 MHz, {corner}; made by: {command}")
    print("\n".join(lines))


def main():
    # signoff runs the bench without arguments; a folder of its samples asks for their summary
    if len(sys.argv) == 1:
        run()
        return
    parser = argparse.ArgumentParser(description="Distribution of the phase_yield bench's mismatch samples.")
    parser.add_argument("folder", type=Path, help="the bench's run folders (spec/phase_yield of a signoff sim run)")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    arguments = parser.parse_args()
    summary(arguments.folder, arguments.corner, arguments.command)


if __name__ == "__main__":
    main()
