# ------------------------------------------------------------------------------
# test_plot_iq.py  sample reader of the Iq plot
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_iq  # noqa: E402


def make(folder, values):
    for k, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("" if value is None else f"x\niq_ma = {value}\n")


def test_samples_in_sample_order(tmp_path):
    make(tmp_path, [0.41, 0.52, 0.47, 0.44, 0.50, 0.39, 0.46, 0.45, 0.48, 0.43, 0.62])
    values = plot_iq.samples(tmp_path)
    assert values[0] == pytest.approx(0.41)
    assert values[9] == pytest.approx(0.43)
    assert values[10] == pytest.approx(0.62)


def test_missing_figure_fails(tmp_path):
    make(tmp_path, [0.41, None])
    with pytest.raises(ValueError):
        plot_iq.samples(tmp_path)


def test_too_few_samples_fail(tmp_path):
    make(tmp_path, [0.41])
    with pytest.raises(ValueError):
        plot_iq.samples(tmp_path)
