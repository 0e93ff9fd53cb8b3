import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figure(path, name):
    """Last value printed as 'name = number' in an ngspice log."""
    value = None
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            value = match.group(2)
    if value is None:
        raise ValueError(f"{path}: no line '{name} = ...'")
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"{path}: '{name} = {value}' is not a number") from None
    if number != number or number in (float("inf"), float("-inf")):
        raise ValueError(f"{path}: '{name} = {value}' is not finite")
    return number
