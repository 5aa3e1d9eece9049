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


def test_gaussian_commands(tmp_path):
    record = tmp_path / "gaussian.txt"
    record.write_text("header line\n"
                      "gaussian in1    589.286   10.0  17.857    9.500  2.625 pass\n"
                      "gaussian in2    732.143   30.0  17.857   29.100  3.100 fail\n")
    assert plots.commands(record) == [("in1", 589.286, 10.0, 9.5, "pass"), ("in2", 732.143, 30.0, 29.1, "fail")]


@pytest.mark.parametrize("line", [
    "gaussian in3    589.286   10.0  17.857    9.500  2.625 pass",
    "gaussian in1    589.286   ten   17.857    9.500  2.625 pass",
    "gaussian in1    589.286   10.0  17.857    9.500  2.625",
])
def test_garbled_gaussian_record_fails(tmp_path, line):
    record = tmp_path / "gaussian.txt"
    record.write_text(line + "\n")
    with pytest.raises(plots.PlotError):
        plots.commands(record)
    with pytest.raises(plots.PlotError):
        plots.commands(tmp_path / "none.txt")
