import shutil
import subprocess
import sys
from pathlib import Path

from deck import ROOT, environment, fail

sys.path.insert(0, str(ROOT))
from measure.errors import MeasureError  # noqa: E402
from measure.reports import summary_count  # noqa: E402

RESET_TEST = ["rtl/trim_reg.sv", "tb/trim_reg_reset_tb.sv"]
BENCH = ["rtl/trim_reg.sv", "model/balun_model.sv", "tb/tone_meter.sv", "tb/trim_reg_tb.sv"]


def run(name, sources, directory):
    """Compile SOURCES with Icarus, run them, and return the simulation's output."""
    image = directory / f"{name}.vvp"
    compile_log = directory / f"{name}.compile.log"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *sources],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        fail(f"{name} does not compile (see {compile_log})")

    try:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=directory, capture_output=True,
                                text=True, timeout=300)
    except subprocess.TimeoutExpired:
        fail(f"{name} did not finish in 300 s")
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        fail(f"{name} exited with code {result.returncode} (see {name}.log)")
    return log


directory = Path(environment("SIGNOFF_DIR"))
for tool in ("iverilog", "vvp"):
    if not shutil.which(tool):
        fail(f"{tool} not found")
missing = [source for source in set(RESET_TEST + BENCH) if not (ROOT / source).is_file()]
if missing:
    fail(f"missing {', '.join(sorted(missing))}")

try:
    reset_unknowns = summary_count(run("trim_reg_reset", RESET_TEST, directory), "reset_unknowns", "trim_reg_reset.log")
    failures = summary_count(run("trim_reg_bench", BENCH, directory), "failures", "trim_reg_bench.log")
except MeasureError as error:
    fail(error)

print(f"failures = {failures}")
print(f"reset_unknowns = {reset_unknowns}")
