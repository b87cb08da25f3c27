import subprocess
import sys

from deck import ROOT, environment, fail

directory = environment("SIGNOFF_DIR")

try:
    subprocess.run(["bash", str(ROOT / "flow" / "trim_reg.sh"), directory], check=True, timeout=1800)
except subprocess.CalledProcessError as error:
    fail(f"flow/trim_reg.sh exited with code {error.returncode}")
except subprocess.TimeoutExpired:
    fail("flow/trim_reg.sh did not finish in 30 minutes")

result = subprocess.run([sys.executable, "-m", "measure", "flow", directory], cwd=ROOT)
sys.exit(result.returncode)
