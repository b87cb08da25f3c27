import shutil
import subprocess
from pathlib import Path

from measure.errors import MeasureError
from measure.model import parameter_list, read_parameters

MODEL = Path(__file__).resolve().parent


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the path; the model needs Icarus Verilog")


def compile_bench(bench, parameters, directory):
    """Compile the model with BENCH (a file in model/) and PARAMETERS into DIRECTORY; the image's path."""
    check_tools()
    directory = Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "balun_parameters.svh").write_text(parameter_list(parameters))
    image = directory / f"{Path(bench).stem}.vvp"
    run(["iverilog", "-g2012", "-I", str(directory), "-o", str(image), str(MODEL / "balun_model.sv"),
         str(MODEL / bench)], directory)
    return image


def run(command, directory):
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} did not finish in 10 minutes") from None
    if result.returncode != 0:
        lines = (result.stderr + result.stdout).strip().splitlines()
        raise MeasureError(f"{' '.join(command[:2])} failed: {lines[-1] if lines else result.returncode}")
    return result.stdout


def corner_parameters(run_folder):
    """The parameters that the model bench wrote into one corner's run folder."""
    return read_parameters(Path(run_folder) / "balun_parameters.txt")
