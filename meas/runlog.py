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


def read_columns(path, columns, rows):
    """Numbers as wrdata writes them, at least the given columns and rows, all finite."""
    # Imported here, because the ratio post script runs 810 times per sign-off
    # and reads only figures.
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or data.shape[0] < rows:
        raise ValueError(f"{path}: expected {columns} columns of at least {rows} rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    return data
