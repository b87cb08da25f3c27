import subprocess
import sys
from pathlib import Path

import numpy as np

import deck

sys.path.insert(0, str(deck.ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.waveform import read_waveform  # noqa: E402

FREQ = 433e6
RAMP = 100e-9
# the vcm filters charge through about 19 kohm into 10 pF (190 ns at tt), so en waits seven of those
EDGE = 1.5e-6
STOP = 2.9e-6
SETTLED = 100e-9
GAIN_DB = 0.1
PHASE_DEG = 1.0
VECTORS = ("v(in)", "v(outp)", "v(outn)", "v(mixp)", "v(mixn)", "v(xdut.vcm_split)", "v(vcm)")

CONTROL = f"""
.control
save {' '.join(VECTORS)}
tran 10p {STOP!r} 0 36p uic
set wr_singlescale
set wr_vecnames
wrdata wake.txt {' '.join(VECTORS)}
.endc
"""

SETTLE = ["settle_us", "gain_settle_us", "phase_settle_us", "gain_db", "phase_error_deg", "amplitude_mv",
          "excursion_mv", "mixer_amplitude_mv"]


def main():
    directory = Path(deck.environment("SIGNOFF_DIR"))
    try:
        deck.simulate("wake", f".param ramp={RAMP!r} edge={EDGE!r}\n" + deck.body("wake.sp") + CONTROL)
        result = subprocess.run(
            [sys.executable, "-m", "measure", "settle", str(directory / "wake.txt"), "--freq", str(FREQ),
             "--edge", str(EDGE), "--stop", str(STOP), "--settled", str(SETTLED), "--gain-db", str(GAIN_DB),
             "--phase-deg", str(PHASE_DEG), "--mixer", "v(mixp)", "v(mixn)"],
            cwd=deck.ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise deck.SimulationError(result.stderr.strip())
        settle = deck.figures(result.stdout, SETTLE)

        # state of the floating nodes when en rises
        wave = read_waveform(directory / "wake.txt")
        before = {name: float(np.interp(EDGE, wave.time, wave.column(name))) for name in VECTORS[1:]}
    except (deck.SimulationError, MeasureError) as error:
        deck.fail(error)

    lines = [
        f"wake_time_us = {settle['settle_us']:.6f}",
        f"gain_settle_us = {settle['gain_settle_us']:.6f}",
        f"phase_settle_us = {settle['phase_settle_us']:.6f}",
        f"gain_db = {settle['gain_db']:.6f}",
        f"phase_error_deg = {settle['phase_error_deg']:.6f}",
        f"excursion_mv = {settle['excursion_mv']:.6f}",
        f"mixer_amplitude_mv = {settle['mixer_amplitude_mv']:.6f}",
        f"vcm_split_error_mv = {(before['v(xdut.vcm_split)'] - before['v(vcm)']) * 1e3:.6f}",
        f"outp_off_v = {before['v(outp)']:.6f}",
        f"outn_off_v = {before['v(outn)']:.6f}",
        f"mixer_off_mv = {(before['v(mixp)'] - before['v(mixn)']) * 1e3:.6f}",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
