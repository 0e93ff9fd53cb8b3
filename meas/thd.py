import os
import sys
from pathlib import Path

# One BLAS thread: a post script runs once per bench run, and idle BLAS
# threads spinning would cost more CPU than the script itself.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.runlog import read_columns, read_figure  # noqa: E402
from meas.ratio import TABLE, code_from_environment, read_table  # noqa: E402

FREQUENCY = 100e3
PERIODS = 1
SAMPLES_PER_PERIOD = 1024
HARMONICS = 10


def load(path):
    """Columns time, voltage across the resistor and current into it, as wrdata writes them."""
    data = read_columns(path, 3, 16)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, data[:, 1], data[:, 2]


def last_periods(time, signal, frequency=FREQUENCY, periods=PERIODS):
    """The last whole periods, resampled uniformly with the end point left out."""
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-3 * period:
        raise ValueError(f"the record is shorter than {periods} periods")
    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) * period / SAMPLES_PER_PERIOD
    return np.interp(grid, time, signal)


def spectrum(samples, periods=PERIODS, harmonics=HARMONICS):
    """Complex amplitude of the fundamental and of each harmonic up to the given order."""
    bins = np.fft.rfft(samples) * 2.0 / len(samples)
    return np.array([bins[k * periods] for k in range(1, harmonics + 1)])


def thd_percent(time, signal, frequency=FREQUENCY, periods=PERIODS):
    lines = np.abs(spectrum(last_periods(time, signal, frequency, periods), periods))
    if lines[0] <= 0:
        raise ValueError("no fundamental")
    return 100.0 * np.sqrt(np.sum(lines[1:] ** 2)) / lines[0]


def check_fundamental(time, voltage, current, resistance, frequency=FREQUENCY, periods=PERIODS):
    """Refuse a dead or reversed resistor: the fundamental current must be V1/R within 20 % and in phase."""
    v1 = spectrum(last_periods(time, voltage, frequency, periods), periods)[0]
    i1 = spectrum(last_periods(time, current, frequency, periods), periods)[0]
    if resistance <= 0 or abs(v1) == 0:
        raise ValueError(f"no signal across the resistor (R = {resistance}, V1 = {abs(v1)})")
    expected = abs(v1) / resistance
    conductance = i1 / v1
    if abs(abs(i1) / expected - 1.0) > 0.2:
        raise ValueError(f"fundamental current {abs(i1):.4g} A is not within 20 % of V1/R = {expected:.4g} A")
    if conductance.real <= 0.9 * abs(conductance):
        raise ValueError("the fundamental current is not in phase with the voltage")
    return abs(v1), abs(i1)


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        time, voltage, current = load(run_dir / "thd.dat")
        # R expected from the tt ratio table and this run's Rb: the ratio row
        # holds R/Rb within 8 % of the table, well inside the check's 20 %.
        ratio = read_table(TABLE)[code_from_environment()]
        resistance = ratio * read_figure(run_dir / "run.log", "rb_kohm") * 1e3
        v1, i1 = check_fundamental(time, voltage, current, resistance)
        print(f"v1_mv = {v1 * 1e3:.4f}")
        print(f"thd_pct = {thd_percent(time, current):.5f}")
        return 0
    except (KeyError, OSError, ValueError) as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
