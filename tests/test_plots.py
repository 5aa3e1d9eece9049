import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_columns_by_name():
    wave = plots.columns(CASES / "wrdata_format.dat")
    assert "time" in wave
    assert all(len(values) == len(wave["time"]) for values in wave.values())


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "missing.dat"])
def test_garbled_or_missing_waveform_fails(name):
    with pytest.raises(plots.PlotError):
        plots.columns(CASES / name)


def test_samples_in_sample_order(tmp_path):
    # sample 10 sorts before sample 2 as text; the figures must come back in sample order
    for number, value in ((1, -60.0), (2, -70.0), (10, -50.0)):
        folder = tmp_path / "spec" / "burst" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"pulses = 16\nhd2_dbc = {value}\n")
    assert list(plots.samples(tmp_path, "tt", "hd2_dbc")) == [-60.0, -70.0, -50.0]
    with pytest.raises(plots.PlotError):
        plots.samples(tmp_path, "tt", "width_diff_ns")
    with pytest.raises(plots.PlotError):
        plots.samples(tmp_path, "slow", "hd2_dbc")
