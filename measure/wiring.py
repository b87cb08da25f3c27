import re

from .errors import MeasureError
from .waveform import read_text

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?f?", re.IGNORECASE)
PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text: str, source: str = "netlist") -> float:
    """A SPICE number with its scale suffix, such as 2.5f or 1.2e-15."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{source}: '{text}' is not a number")
    scale = PREFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_capacitance(path, nets):
    return wiring_capacitance(read_text(path), nets, str(path))


def wiring_capacitance(text: str, nets, source: str = "netlist") -> dict[str, float]:
    """Total capacitance in farads of the C elements on each of NETS, whatever the other end.

    A capacitor between two listed nets counts on both. Every listed net must carry at least one.
    """
    wanted = {net.lower(): net for net in nets}
    totals = {net: 0.0 for net in nets}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise MeasureError(f"{source}:{number}: capacitor '{line.strip()}' has no value")
        ends = [word.lower() for word in words[1:3]]
        if ends[0] == ends[1]:
            continue
        value = spice_value(words[3].removeprefix("c=").removeprefix("C="), f"{source}:{number}")
        for end in ends:
            if end in wanted:
                totals[wanted[end]] += value
                seen.add(end)
    missing = [net for key, net in wanted.items() if key not in seen]
    if missing:
        raise MeasureError(f"{source}: no capacitor on {', '.join(missing)}")
    return totals
