import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIGS = [ROOT / "signoff" / "amrix.limits.toml", ROOT / "signoff" / "amrix.toml"]


def table(path):
    return datasheet_table.figures(path, datasheet_table.rows_of(CONFIGS))


def test_known_figures():
    found = table(CASES / "datasheet_values.csv")
    assert found[("rise", "tt")] == "5.9"
    assert found[("rise", "slow")] == "8.3"
    # a lone maximum shows mean + 3 sigma, both limits show the band
    assert found[("hd2", "tt")] == "-56.2"
    assert found[("width_match", "tt")] == "-0.166 to 0.157"
    # a row on every sample with a lone minimum shows its least sample
    assert found[("no_shoot_through", "tt")] == "2.9"
    assert found[("pd_current", "fast")] == "1.27 (temp 85 C)"


def test_worst_in_either_order(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text().splitlines()
    swapped = text[:3] + [text[4], text[3]] + text[5:7] + [text[8], text[7], text[9]] + text[10:]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(swapped) + "\n")
    found = table(path)
    assert found[("hd2", "tt")] == "-56.2"
    assert found[("no_shoot_through", "tt")] == "2.9"


@pytest.mark.parametrize("line", [
    "rise,tt,fast,ns,schematic",
    "rise,nokit,5.9,ns,schematic",
    "nosuchrow,tt,5.9,ns,schematic",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(datasheet_table.TableError):
        table(path)


def test_missing_file_fails(tmp_path):
    assert datasheet_table.main([str(tmp_path / "none.csv"), "--run", "x",
                                 "--datasheet", str(tmp_path / "none.rst")]) == 2
