import numpy as np
import pytest

from meas import thd

F0 = thd.FREQUENCY


def record(harmonics, periods=5.0, points=5000, amplitude=1e-6, jitter=False):
    time = np.linspace(0, periods / F0, points)
    if jitter:
        rng = np.random.default_rng(7)
        time[1:-1] += rng.uniform(-0.3, 0.3, points - 2) * (time[1] - time[0])
    phase = 2 * np.pi * F0 * time
    signal = amplitude * np.sin(phase)
    for order, share in harmonics.items():
        signal += amplitude * share * np.sin(order * phase)
    return time, signal


def test_third_harmonic_of_one_percent():
    time, current = record({3: 0.01})
    assert thd.thd_percent(time, current) == pytest.approx(1.0, rel=1e-3)


def test_factor_of_two_shows():
    time, current = record({3: 0.02})
    assert thd.thd_percent(time, current) == pytest.approx(2.0, rel=1e-3)


def test_second_and_third_add_in_power():
    time, current = record({2: 0.03, 3: 0.04})
    assert thd.thd_percent(time, current) == pytest.approx(5.0, rel=1e-3)


def test_uneven_time_steps_and_a_part_period():
    time, current = record({3: 0.01}, periods=4.37, jitter=True)
    assert thd.thd_percent(time, current) == pytest.approx(1.0, rel=2e-2)


def test_clean_sine_reads_near_zero():
    time, current = record({})
    assert thd.thd_percent(time, current) < 1e-3


def test_short_record_fails():
    time, current = record({3: 0.01}, periods=0.6)
    with pytest.raises(ValueError):
        thd.thd_percent(time, current)


def test_live_resistor_passes_the_fundamental_check():
    time, voltage = record({}, amplitude=0.06)
    _, current = record({3: 0.005}, amplitude=0.06 / 160e3)
    v1, i1 = thd.check_fundamental(time, voltage, current, 160e3)
    assert v1 == pytest.approx(0.06, rel=1e-3)
    assert i1 == pytest.approx(0.06 / 160e3, rel=1e-3)


def test_dead_resistor_fails():
    time, voltage = record({}, amplitude=0.06)
    current = np.full_like(time, 1e-12)
    with pytest.raises(ValueError):
        thd.check_fundamental(time, voltage, current, 160e3)


def test_resistor_of_twice_the_value_fails():
    time, voltage = record({}, amplitude=0.06)
    _, current = record({}, amplitude=0.06 / 320e3)
    with pytest.raises(ValueError):
        thd.check_fundamental(time, voltage, current, 160e3)


def test_reversed_current_fails():
    time, voltage = record({}, amplitude=0.06)
    _, current = record({}, amplitude=-0.06 / 160e3)
    with pytest.raises(ValueError):
        thd.check_fundamental(time, voltage, current, 160e3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        thd.load(tmp_path / "thd.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("0 0 0\n1e-8 nan 0\n" + "not a number\n" * 20)
    with pytest.raises(ValueError):
        thd.load(path)


def test_two_columns_fail(tmp_path):
    path = tmp_path / "thd.dat"
    np.savetxt(path, np.column_stack(record({})))
    with pytest.raises(ValueError):
        thd.load(path)


def test_main_fails_without_a_run_log(tmp_path, monkeypatch):
    time, voltage = record({}, amplitude=0.06)
    _, current = record({}, amplitude=0.06 / 160e3)
    np.savetxt(tmp_path / "thd.dat", np.column_stack([time, voltage, current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CODE", "1")
    assert thd.main() == 1
    # R at code 1 is R/Rb from the tt table times Rb.
    rb_kohm = 160 / thd.read_table(thd.TABLE)[1]
    (tmp_path / "run.log").write_text(f"rb_kohm = {rb_kohm}\n")
    assert thd.main() == 0


def test_main_fails_without_a_code(tmp_path, monkeypatch):
    time, voltage = record({}, amplitude=0.06)
    _, current = record({}, amplitude=0.06 / 160e3)
    np.savetxt(tmp_path / "thd.dat", np.column_stack([time, voltage, current]))
    (tmp_path / "run.log").write_text("rb_kohm = 39\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert thd.main() == 1
