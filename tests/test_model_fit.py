import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit as fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402


# CODE LAW
@pytest.mark.parametrize("rs, rk, p", [(15e3, 143e3, 0.63), (40e3, 120e3, 0.5), (2e3, 200e3, 0.95)])
def test_code_law_returns_the_law_it_came_from(rs, rk, p):
    r1, r4, r15 = fit.code_law_r(rs, rk, p, [1, 4, 15])
    assert fit.code_law(r1, r4, r15) == pytest.approx((rs, rk, p), rel=1e-6)


def test_code_law_of_a_square_root():
    # A pure 1/sqrt(code) law, as of pairs in strong inversion.
    rs, rk, p = fit.code_law(160e3, 80e3, 160e3 / math.sqrt(15))
    assert p == pytest.approx(0.5, abs=1e-6)
    assert rs == pytest.approx(0, abs=1e-3)
    assert rk == pytest.approx(160e3, rel=1e-6)


@pytest.mark.parametrize("values", [(160e3, 170e3, 41e3), (41e3, 75e3, 160e3), (160e3, 75e3, -1.0),
                                    (160e3, float("nan"), 41e3)])
def test_code_law_refuses_a_resistance_that_does_not_fall(values):
    with pytest.raises(fit.FitError):
        fit.code_law(*values)


def test_code_law_refuses_a_ratio_no_exponent_gives():
    # R4 almost at R15 needs an exponent beyond the search.
    with pytest.raises(fit.FitError):
        fit.code_law(160e3, 41.0001e3, 41e3)


# TEMPERATURE
def test_cubic_returns_its_coefficients():
    coefficients = (158e3, -2.5e3, 400.0, -90.0)
    temps = np.array([-40, -6.5, 27, 60.5, 94, 127.5])
    values = [fit.cubic_value(coefficients, temp) for temp in temps]
    assert fit.cubic_in_temperature(temps, values) == pytest.approx(coefficients, rel=1e-9, abs=1e-6)


def test_cubic_is_scaled_about_27_celsius():
    assert fit.cubic_value((1.0, 2.0, 0, 0), 127.0) == pytest.approx(3.0)
    assert fit.cubic_value((1.0, 2.0, 0, 0), 27.0) == pytest.approx(1.0)


def test_cubic_needs_four_temperatures():
    with pytest.raises(fit.FitError):
        fit.cubic_in_temperature([-40, 27, 125, 27], [1, 2, 3, 2])


# LARGE SIGNAL
def curve(ilim, c3, sharpness, r, span=0.45, offset=0.0):
    voltage = np.linspace(-span, span, 181)
    current = fit.limit_current(voltage / (r * ilim), ilim, c3, sharpness) + offset
    return voltage, current


@pytest.mark.parametrize("ilim, c3, sharpness", [(1.27e-6, -0.22, 5.3), (2.3e-6, -0.14, 3.8), (1.0e-6, 0.3, 2.0)])
def test_large_signal_returns_its_parameters(ilim, c3, sharpness):
    r = 150e3
    found = fit.large_signal(*curve(ilim, c3, sharpness, r), r)
    assert found[0] == pytest.approx(ilim, rel=0.01)
    assert found[1] == pytest.approx(c3, abs=0.03)
    assert found[2] == pytest.approx(sharpness, rel=0.05)


def test_large_signal_ignores_an_offset_current():
    r = 150e3
    found = fit.large_signal(*curve(1.27e-6, -0.22, 5.3, r, offset=3e-8), r)
    assert found[0] == pytest.approx(1.27e-6, rel=0.01)


def test_large_signal_stops_at_the_window():
    # Past 0.39 V a device turns on and the current rises again, on one side only.
    r = 140e3
    voltage, current = curve(2.3e-6, -0.14, 3.8, r)
    current = current + np.where(voltage > 0.39, 20e-6 * (voltage - 0.39) ** 2 * 100, 0)
    found = fit.large_signal(voltage, current, r)
    assert found[0] == pytest.approx(2.3e-6, rel=0.02)


def test_large_signal_refuses_a_sweep_short_of_the_limit():
    r = 150e3
    with pytest.raises(fit.FitError, match="current limit"):
        fit.large_signal(*curve(1.27e-6, 0.0, 4.0, r, span=0.1), r)


@pytest.mark.parametrize("broken", ["nan", "short", "reversed"])
def test_large_signal_refuses_a_garbled_curve(broken):
    r = 150e3
    voltage, current = curve(1.27e-6, -0.22, 5.3, r)
    if broken == "nan":
        current[10] = np.nan
    elif broken == "short":
        voltage, current = voltage[:5], current[:5]
    else:
        current = -current
    with pytest.raises(fit.FitError):
        fit.large_signal(voltage, current, r)


# AMPLIFIER
def test_slope_and_edges():
    x = np.linspace(0, 3.3, 331)
    assert fit.slope_at(x, 75e-6 * x, 1.65) == pytest.approx(75e-6)
    falling = np.where(x < 3.0, 4e-6, 4e-6 - 40e-6 * (x - 3.0))
    assert fit.edge(x, falling, 2e-6, rising=True) == pytest.approx(3.05, abs=1e-6)
    rising = np.where(x > 0.2, 4e-6, 4e-6 - 40e-6 * (0.2 - x))
    assert fit.edge(x, rising, 2e-6, rising=False) == pytest.approx(0.15, abs=1e-6)


def test_edge_refuses_a_curve_that_never_falls():
    x = np.linspace(0, 3.3, 34)
    with pytest.raises(fit.FitError):
        fit.edge(x, np.full_like(x, 4e-6), 2e-6, rising=True)


@pytest.mark.parametrize("pole", [4e7, 2e6])
def test_pole_frequency(pole):
    freq = np.logspace(3, 10, 141)
    gm = 75e-6 / (1 + 1j * freq / pole)
    assert fit.pole_frequency(freq, gm) == pytest.approx(pole, rel=0.01)


def test_pole_frequency_refuses_a_flat_response():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(fit.FitError):
        fit.pole_frequency(freq, np.full(freq.shape, 75e-6 + 0j))


# LOOP
@pytest.mark.parametrize("pole_ratio", [1.0, 2.0, 0.5])
def test_phase_margin_of_an_integrator_and_a_pole(pole_ratio):
    # T = wc / s / (1 + s / wp): 45 degrees with the pole at the crossover.
    freq = np.logspace(1, 8, 701)
    pole = 1e5 * pole_ratio

    def loop(f):
        return 1e5 / (1j * f) / (1 + 1j * f / pole)

    found, where = fit.phase_margin(freq, loop(freq))
    assert abs(loop(where)) == pytest.approx(1, rel=0.01)
    assert found == pytest.approx(90 - math.degrees(math.atan(where / pole)), abs=0.2)
    if pole_ratio == 1.0:
        assert 45 < found < 55


def test_phase_margin_refuses_a_loop_below_one():
    freq = np.logspace(1, 6, 51)
    with pytest.raises(fit.FitError):
        fit.phase_margin(freq, np.full(freq.shape, 0.5 + 0j))


# BENCH HELPERS
@pytest.mark.parametrize("corner_temp", [-40.0, 27.0, 125.0])
def test_fit_temperatures_hold_the_corner_and_the_range(corner_temp):
    temps = bench.fit_temperatures(corner_temp)
    assert temps[0] == -40.0
    assert temps[-1] >= 125.0
    assert min(abs(t - corner_temp) for t in temps) < 1e-9
    assert len(temps) >= 4
    assert np.allclose(np.diff(temps), temps[1] - temps[0])


def test_small_signal_r_from_point_pairs():
    data = np.array([[-1e-3, -1e-3, -1e-3 / 150e3], [1e-3, 1e-3, 1e-3 / 150e3],
                     [-1e-3, -1e-3, -1e-3 / 40e3], [1e-3, 1e-3, 1e-3 / 40e3]])
    assert bench.small_signal_r(data, 2) == pytest.approx([150e3, 40e3])


def test_small_signal_r_refuses_a_missing_point():
    data = np.array([[-1e-3, -1e-3, -1e-8], [1e-3, 1e-3, 1e-8], [-1e-3, -1e-3, -1e-8]])
    with pytest.raises(bench.BenchError):
        bench.small_signal_r(data, 2)


def test_read_table_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path, "absent.txt")
    (tmp_path / "garbled.txt").write_text(" v-sweep  vab\n 1.0 nan\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path, "garbled.txt")
    (tmp_path / "words.txt").write_text(" v-sweep  vab\n 1.0 volts\n")
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path, "words.txt")


def test_read_table_refuses_a_file_without_vector_names(tmp_path):
    # Without wr_vecnames the first row would be data, and would be lost.
    (tmp_path / "bare.txt").write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(bench.BenchError, match="vector names"):
        bench.read_table(tmp_path, "bare.txt")
