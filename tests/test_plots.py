import numpy as np
import pytest

from kenola import plots


def write_settle(folder, names):
    time = np.linspace(0, 30e-9, 301)
    rows = [time] + [np.full_like(time, 0.35 * (-1) ** k) for k in range(len(names) - 1)]
    with open(folder / "settle.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(rows))


def test_settling_plot_written(tmp_path):
    write_settle(tmp_path, ["time", "va", "vb", "vc", "vd"])
    out = tmp_path / "settle.png"
    plots.plot_settling(str(tmp_path), str(out))
    assert out.stat().st_size > 1000


def test_settling_missing_column_fails(tmp_path):
    write_settle(tmp_path, ["time", "va", "vb", "vc"])
    with pytest.raises(ValueError, match="missing columns"):
        plots.plot_settling(str(tmp_path), str(tmp_path / "settle.png"))
