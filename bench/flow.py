import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def fail(message):
    print(f"flow: error: {message}", file=sys.stderr)
    sys.exit(2)


directory = os.environ.get("SIGNOFF_DIR") or fail("SIGNOFF_DIR is not set; run this bench through signoff")

try:
    subprocess.run(["bash", str(ROOT / "flow" / "trim_reg.sh"), directory], check=True, timeout=1800)
except subprocess.CalledProcessError as error:
    fail(f"flow/trim_reg.sh exited with code {error.returncode}")
except subprocess.TimeoutExpired:
    fail("flow/trim_reg.sh did not finish in 30 minutes")

result = subprocess.run([sys.executable, "-m", "measure", "flow", directory], cwd=ROOT)
sys.exit(result.returncode)
