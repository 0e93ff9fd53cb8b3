import numpy as np
import pytest

from meas import model_records as records


def decay(tau, start=1.0, length=200e-6):
    time = np.linspace(0, length, 4001)
    return time, start * np.exp(-time / tau)


@pytest.mark.parametrize("tau", [3.2e-6, 10e-6])
def test_settling_of_an_exponential(tau):
    time, error = decay(tau)
    expected = tau * np.log(1.0 / 0.01)
    assert records.settling_time(time, error, 0.0, 0.0, 0.01) == pytest.approx(expected, abs=0.1e-6)


def test_settling_counts_from_the_start_given():
    time, error = decay(5e-6)
    shifted = np.where(time < 50e-6, 0.0, np.interp(time - 50e-6, time, error))
    expected = 5e-6 * np.log(100)
    assert records.settling_time(time, shifted, 50e-6, 0.0, 0.01) == pytest.approx(expected, abs=0.1e-6)


@pytest.mark.parametrize("start", [1.0, -1.0])
def test_settling_either_sign(start):
    time, error = decay(4e-6, start=start)
    assert records.settling_time(time, error, 0.0, 0.0, 0.01) == pytest.approx(4e-6 * np.log(100), abs=0.1e-6)


def test_settling_refuses_a_signal_that_never_settles():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(records.bench.BenchError):
        records.settling_time(time, np.sin(2e5 * time), 0.0, 0.0, 0.01)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(records.bench.BenchError):
        records.read_params(tmp_path)
