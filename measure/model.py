import math
import re

from .errors import MeasureError
from .waveform import read_text

NAME = re.compile(r"[a-z_][a-z0-9_]*")
LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def tail_currents(tail_code8: float, dac: list[float]) -> list[float]:
    """Trimmed load tail current at each code: its code 8 current in the core plus the DAC's change."""
    if len(dac) != 16:
        raise MeasureError(f"{len(dac)} DAC currents, 16 needed")
    if not all(math.isfinite(value) for value in [tail_code8, *dac]):
        raise MeasureError("a tail or DAC current is not a finite number")
    if any(later <= earlier for earlier, later in zip(dac, dac[1:])):
        raise MeasureError("the DAC currents do not rise with the code")
    currents = [tail_code8 + value - dac[8] for value in dac]
    if currents[0] <= 0:
        raise MeasureError(f"code 0 leaves a tail current of {currents[0] * 1e6:g} uA")
    return currents


def parameter_list(parameters: dict[str, float]) -> str:
    """Parameter overrides for an instance of balun_model, one '.name(value)' a line."""
    if not parameters:
        raise MeasureError("no model parameters")
    lines = []
    for name, value in parameters.items():
        if not NAME.fullmatch(name):
            raise MeasureError(f"'{name}' is not a parameter name")
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not a finite number")
        lines.append(f"    .{name}({value:.12g})")
    return ",\n".join(lines) + "\n"


def read_parameters(path) -> dict[str, float]:
    """The 'name = value' lines that the model bench writes beside its parameter list."""
    source = str(path)
    parameters = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{source}:{number}: '{line.strip()}' is not 'name = value'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}:{number}: '{match.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{source}:{number}: {match.group(1)} is not a finite number")
        if match.group(1) in parameters:
            raise MeasureError(f"{source}:{number}: {match.group(1)} is given twice")
        parameters[match.group(1)] = value
    if not parameters:
        raise MeasureError(f"{source}: no parameters")
    return parameters
