import os
import sys
from pathlib import Path

# One BLAS thread: a post script runs once per bench run, and idle BLAS
# threads spinning would cost more CPU than the script itself.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.runlog import read_columns  # noqa: E402

BAND_EDGE = 1e6


def load(path):
    """Columns frequency and |Z|, as wrdata writes them."""
    data = read_columns(path, 2, 4)
    frequency, magnitude = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequency must be positive and increasing")
    if np.any(magnitude <= 0):
        raise ValueError(f"{path}: |Z| must be positive")
    return frequency, magnitude


def deviation_db(frequency, magnitude, band_edge=BAND_EDGE):
    """Worst departure of |Z| from its low-frequency value, up to the band edge."""
    if frequency[0] > band_edge / 100:
        raise ValueError(f"the sweep starts at {frequency[0]:.3g} Hz, above a hundredth of the band edge")
    if frequency[-1] < band_edge:
        raise ValueError(f"the sweep ends at {frequency[-1]:.3g} Hz, below the band edge")
    level = 20 * np.log10(magnitude / magnitude[0])
    inside = frequency <= band_edge
    edge = np.interp(np.log10(band_edge), np.log10(frequency), level)
    return float(max(np.max(np.abs(level[inside])), abs(edge)))


def fit_pole(frequency, magnitude):
    """Pole frequency of |Z| = Z0 / sqrt(1 + (f/fp)^2), fitted by least squares on |Z|^-2."""
    inverse = 1.0 / magnitude**2
    design = np.column_stack([np.ones_like(frequency), frequency**2])
    (constant, slope), *_ = np.linalg.lstsq(design, inverse, rcond=None)
    if constant <= 0 or slope <= 0:
        return float("inf")
    return float(np.sqrt(constant / slope))


def main():
    try:
        frequency, magnitude = load(Path(os.environ["SIGNOFF_DIR"]) / "z.dat")
        print(f"dev_db = {deviation_db(frequency, magnitude):.4f}")
        print(f"z0_kohm = {magnitude[0] / 1e3:.4f}")
        pole = fit_pole(frequency, magnitude)
        if np.isfinite(pole):
            print(f"pole_mhz = {pole / 1e6:.4f}")
        return 0
    except (KeyError, OSError, ValueError) as error:
        print(f"zfit.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
