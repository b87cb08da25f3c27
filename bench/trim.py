import os
import subprocess
import sys

import deck

try:
    # sixteen transients in one run, about 8 minutes when CI runs eight benches at once
    deck.simulate("trim", deck.body("trim.sp"), minutes=20)
except deck.SimulationError as error:
    deck.fail(error)

# the sixteen waveforms go to the measurement code, which prints the figures
result = subprocess.run([sys.executable, "-m", "measure", "trim", os.environ["SIGNOFF_DIR"],
                         "--freq", "433e6", "--start", "10e-9", "--stop", "30e-9"], cwd=deck.ROOT)
sys.exit(result.returncode)
