import numpy as np
import pytest

from meas import zfit

FREQUENCY = np.logspace(2, 7, 101)


def single_pole(pole, level=160e3):
    return level / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def test_pole_at_three_megahertz():
    expected = 10 * np.log10(1 + (1 / 3) ** 2)
    assert zfit.deviation_db(FREQUENCY, single_pole(3e6)) == pytest.approx(expected, rel=1e-3)


def test_pole_at_half_the_frequency_shows():
    expected = 10 * np.log10(1 + (2 / 3) ** 2)
    assert zfit.deviation_db(FREQUENCY, single_pole(1.5e6)) == pytest.approx(expected, rel=1e-3)


def test_fit_finds_the_pole():
    assert zfit.fit_pole(FREQUENCY, single_pole(2.2e6)) == pytest.approx(2.2e6, rel=1e-3)


def bumps(first, second):
    level = np.zeros_like(FREQUENCY)
    level[np.argmin(abs(FREQUENCY - 1e5))] = first
    level[np.argmin(abs(FREQUENCY - 5e5))] = second
    return 160e3 * 10 ** (level / 20)


@pytest.mark.parametrize("first, second", [(0.5, -0.8), (-0.8, 0.5), (0.8, -0.5), (-0.5, 0.8)])
def test_worst_of_a_peak_and_a_dip_in_either_order(first, second):
    assert zfit.deviation_db(FREQUENCY, bumps(first, second)) == pytest.approx(0.8, rel=1e-6)


def test_peak_above_the_band_is_ignored():
    level = np.where(FREQUENCY > 2e6, 3.0, 0.0)
    assert zfit.deviation_db(FREQUENCY, 160e3 * 10 ** (level / 20)) == pytest.approx(0.0, abs=1e-9)


def test_sweep_short_of_the_band_edge_fails():
    short = FREQUENCY <= 5e5
    with pytest.raises(ValueError):
        zfit.deviation_db(FREQUENCY[short], single_pole(3e6)[short])


def test_sweep_that_starts_too_high_fails():
    high = FREQUENCY >= 5e4
    with pytest.raises(ValueError):
        zfit.deviation_db(FREQUENCY[high], single_pole(3e6)[high])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        zfit.load(tmp_path / "z.dat")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "z.dat"
    path.write_text("1e2 1e5\n1e3 garbage\n1e4 1e5\n1e5 1e5\n")
    with pytest.raises(ValueError):
        zfit.load(path)


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "z.dat"
    np.savetxt(path, np.column_stack([FREQUENCY[::-1], single_pole(3e6)]))
    with pytest.raises(ValueError):
        zfit.load(path)


def test_main_prints_the_row_figure(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "z.dat", np.column_stack([FREQUENCY, single_pole(3e6)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert zfit.main() == 0
    assert "dev_db = 0.45" in capsys.readouterr().out
