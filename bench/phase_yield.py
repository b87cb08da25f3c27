import sys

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


def summary(folder, corner):
    samples = [sample_figures(sample, YIELD_NAMES) for sample in sample_folders(folder, corner)]
    return f"phase error at each sample's best trim code, 433 MHz, {corner}", distribution_report(samples)


if __name__ == "__main__":
    deck.run_or_summarise(run, summary, "Distribution of the phase_yield bench's mismatch samples.", "slow_cold")
