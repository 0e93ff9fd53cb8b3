import matplotlib.image
import numpy as np
import pytest

from meas import plots


def write_thd(build, skip=None, garble=None):
    folder = build / "thd" / "spec"
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row, amplitude in plots.THD_ROWS.items():
        for code in plots.CODES:
            if (amplitude, code) == skip:
                continue
            value = "n/a" if (amplitude, code) == garble else f"{amplitude / 100 / code:.4f}"
            lines.append(f"{row},tt amp_mv={amplitude} code={code},{value},%,schematic")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_typed_table_gives_a_small_png(tmp_path):
    write_thd(tmp_path)
    path = plots.thd_code(tmp_path, tmp_path)
    assert path.stat().st_size < 100e3
    assert matplotlib.image.imread(path).shape[:2] == (420, 640)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        plots.thd_code(tmp_path, tmp_path)


def test_missing_run_fails(tmp_path):
    write_thd(tmp_path, skip=(120, 15))
    with pytest.raises(plots.PlotError, match="amp_mv=120 code=15"):
        plots.thd_code(tmp_path, tmp_path)
    assert not (tmp_path / "thd_code.png").exists()


def test_garbled_value_fails(tmp_path):
    write_thd(tmp_path, garble=(60, 3))
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.thd_code(tmp_path, tmp_path)


def test_empty_build_exits_non_zero(tmp_path, capsys):
    assert plots.main([str(tmp_path), str(tmp_path)]) == 1
    assert "plots.py:" in capsys.readouterr().err


@pytest.mark.parametrize("single_scale", [True, False])
def test_wrdata_with_and_without_single_scale(tmp_path, single_scale):
    scale = np.arange(1.0, 4.0)
    vectors = np.column_stack([scale * 2, scale * 3])
    if single_scale:
        data = np.column_stack([scale, vectors])
    else:
        data = np.column_stack([scale, vectors[:, 0], scale, vectors[:, 1]])
    np.savetxt(tmp_path / "w.dat", data)
    read_scale, read_vectors = plots.wrdata(tmp_path / "w.dat", 2, 3)
    assert np.allclose(read_scale, scale) and np.allclose(read_vectors, vectors)
