import sys

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.phase_yield import (TEMPERATURES, drift_figures, drift_names, drift_report,  # noqa: E402
                                 read_points, sample_figures, sample_folders)


# the phase-yield deck's control block: its save line, its sweep of both modes and its end
SAVE = "save v(outp) v(outn)\n"
LABEL = "_lp{$saving}_code"


def body():
    """The phase-yield deck with its sweep repeated at each temperature, the figures labelled by it.

    ngspice takes option temp set from a loop variable for a string and prints an error, although the
    temperature still changes, so each temperature has its own copy of the sweep with its value written out.
    """
    text = deck.body("phase_yield.sp")
    start = text.lower().index(".control\n") + len(".control\n")
    end = text.lower().index(".endc")
    if not text[start:].startswith(SAVE) or text[start:end].count(LABEL) != 2:
        deck.fail("bench/phase_yield.sp no longer holds the save line and two labelled echoes that this bench reuses")
    sweep = text[start + len(SAVE):end]
    sweeps = "".join(f"option temp = {temp}\n" + sweep.replace(LABEL, f"_lp{{$saving}}_t{temp}_code")
                     for temp in TEMPERATURES.values())
    return text[:start] + SAVE + sweeps + text[end:]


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
