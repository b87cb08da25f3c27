import sys

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.phase_yield import (TEMPERATURES, drift_figures, drift_names, drift_report,  # noqa: E402
                                 read_points, sample_figures, sample_folders)


def body():
    """The phase-yield circuit with the sweep of both modes at each temperature in turn.

    ngspice takes option temp set from a loop variable for a string and prints an error, although the
    temperature still changes, so each temperature has its own copy of the sweep with its value written out.
    """
    circuit = deck.body("phase_yield.sp")
    circuit = circuit[:circuit.lower().index(".control")]
    sweep = deck.body("trim_drift.sp")
    sweeps = "".join(sweep.replace("{temp}", str(temp)) for temp in TEMPERATURES.values())
    return circuit + ".control\nsave v(outp) v(outn)\n" + sweeps + ".endc\n"


def run():
    try:
        figures = drift_figures(read_points(deck.simulate("trim_drift", body())))
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)
    for name in drift_names():
        value = figures[name]
        print(f"{name} = {value}" if name.endswith("_code") else f"{name} = {value:.6f}")


def summary(folder, corner):
    samples = [sample_figures(sample, drift_names()) for sample in sample_folders(folder, corner)]
    return f"trim found at 27 C and kept over temperature, 433 MHz, {corner}", drift_report(samples)


if __name__ == "__main__":
    deck.run_or_summarise(run, summary, "Summary of the trim_drift bench's mismatch samples.", "tt")
