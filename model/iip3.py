import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.errors import MeasureError  # noqa: E402
from measure.model import input_ip3, tone_amplitudes  # noqa: E402
from measure.waveform import read_waveform  # noqa: E402

import icarus  # noqa: E402

# tones 2 MHz apart about 433 MHz, so the record holds one whole period of their spacing after settling
F1, F2 = 432e6, 434e6
SETTLE, RECORD = 20e-9, 500e-9

# levels per tone; the intercept is fitted on those up to FIT_MAX, where the products rise at 3 dB/dB
LEVELS = [1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3, 64e-3]
FIT_MAX = 16e-3


def main():
    parser = argparse.ArgumentParser(description="Two-tone input IP3 of the balun model.")
    parser.add_argument("run", type=Path, help="the model bench's run folder of one corner")
    parser.add_argument("--work", type=Path, default=Path("build/iip3"), help="folder for the records")
    arguments = parser.parse_args()

    try:
        parameters = icarus.corner_parameters(arguments.run)
        work = arguments.work.resolve()
        image = icarus.compile_bench("two_tone_tb.sv", parameters, work)
        rows = []
        for level in LEVELS:
            name = f"two_tone_{level * 1e3:g}mv.txt"
            icarus.run(["vvp", "-n", str(image), f"+amplitude={level!r}", f"+f1={F1!r}", f"+f2={F2!r}",
                        f"+stop={SETTLE + RECORD + 0.1e-9!r}", f"+file={name}"], work)
            wave = read_waveform(work / name)
            differential = wave.column("v(outp)") - wave.column("v(outn)")
            tones = tone_amplitudes(wave.time, differential, [F1, F2, 2 * F1 - F2, 2 * F2 - F1], SETTLE)
            source = tone_amplitudes(wave.time, wave.column("v(in)"), [F1, F2], SETTLE)
            rows.append((sum(source) / 2, (tones[0] + tones[1]) / 2, (tones[2] + tones[3]) / 2))
        fitted = [row for row in rows if row[0] <= FIT_MAX * 1.001]
        intercept = input_ip3(*zip(*fitted))
    except (MeasureError, OSError) as error:
        print(f"iip3: error: {error}", file=sys.stderr)
        sys.exit(2)

    print(f"# model at code 8, parameters from {arguments.run}")
    print(f"# tones at {F1 / 1e6:g} and {F2 / 1e6:g} MHz, differential output, fitted from {SETTLE * 1e9:g} ns "
          f"over {RECORD * 1e9:g} ns")
    print("# in_mv_per_tone  fundamental_mv  im3_mv  im3_dbc")
    for source, fundamental, product in rows:
        print(f"{source * 1e3:10.4f} {fundamental * 1e3:12.4f} {product * 1e3:12.6f} "
              f"{20 * math.log10(product / fundamental):9.2f}")
    print(f"iip3_mv = {intercept.iip3 * 1e3:.2f}")
    print(f"iip3_dbv = {20 * math.log10(intercept.iip3):.2f}")
    print(f"fundamental_slope = {intercept.fundamental_slope:.4f}")
    print(f"im3_slope = {intercept.im3_slope:.4f}")
    print(f"vlim_mv = {parameters['vlim'] * 1e3:.2f}")


if __name__ == "__main__":
    main()
