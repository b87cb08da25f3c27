import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.errors import MeasureError  # noqa: E402
from measure.fit import imbalance_db  # noqa: E402
from measure.model import trim_search  # noqa: E402
from measure.sweep import best_code  # noqa: E402
from measure.waveform import check_stop, read_waveform  # noqa: E402

import icarus  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
FREQ, START, STOP = 433e6, 10e-9, 30e-9
AMPLITUDE = 5e-3

# untrimmed imbalance offsets, as a mismatch would give, drawn once from a fixed seed
SEED, SIGMA_DB, DRAWS = 1, 0.5, 5


def offsets():
    return [0.0] + [round(float(value), 3) for value in np.random.default_rng(SEED).normal(0, SIGMA_DB, DRAWS)]


def main():
    parser = argparse.ArgumentParser(description="Trim search on the balun model from code 8.")
    parser.add_argument("runs", type=Path, help="the model bench's run folders, one a corner (spec/model)")
    parser.add_argument("--work", type=Path, default=Path("build/trim-search"), help="folder for the records")
    arguments = parser.parse_args()

    print(f"# searches from code 8 on the model, {AMPLITUDE * 1e3:g} mV at {FREQ / 1e6:g} MHz; an offset scales "
          f"outp's Gm1, drawn with seed {SEED} and sigma {SIGMA_DB} dB")
    print("# corner  offset_db  code8_db  search_code  search_db  readings  sweep_code  sweep_db")
    missed, worst = 0, 0.0
    try:
        for corner in CORNERS:
            parameters = icarus.corner_parameters(arguments.runs / corner)
            for offset in offsets():
                work = (arguments.work / f"{corner}_{offset:+.3f}").resolve()
                image = icarus.compile_bench("sine_tb.sv", shifted(parameters, offset), work)
                read = reader(image, work)
                search = trim_search(read)
                sweep = {code: read(code) for code in range(16)}
                sweep_code, sweep_db = best_code(sweep)
                missed += search.best_code != sweep_code
                worst = max(worst, abs(search.imbalance_db))
                print(f"{corner:10s} {offset:+8.3f} {sweep[8]:+9.3f} {search.best_code:10d} {search.imbalance_db:+10.3f} "
                      f"{len(search.readings):8d} {sweep_code:10d} {sweep_db:9.3f}")
                print("#   readings: " + ", ".join(f"{code} {value:+.3f}" for code, value in search.readings))
    except (MeasureError, OSError) as error:
        print(f"trim-search: error: {error}", file=sys.stderr)
        sys.exit(2)

    print(f"searches = {len(CORNERS) * len(offsets())}")
    print(f"searches_off_best = {missed}")
    print(f"worst_trimmed_db = {worst:.3f}")
    if missed:
        sys.exit(1)


def shifted(parameters, offset_db):
    scale = 10 ** (offset_db / 20)
    result = dict(parameters)
    for part in ("re", "im"):
        result[f"gm1_p_{part}"] = parameters[f"gm1_p_{part}"] * scale
    return result


def reader(image, work):
    def read(code):
        name = f"code_{code:02d}.txt"
        icarus.run(["vvp", "-n", str(image), f"+amplitude={AMPLITUDE!r}", f"+code={code}", f"+file={name}"], work)
        wave = read_waveform(work / name)
        check_stop(wave, STOP)
        return imbalance_db(wave.time, wave.column("v(outp)"), wave.column("v(outn)"), FREQ, START)
    return read


if __name__ == "__main__":
    main()
