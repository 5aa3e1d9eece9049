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


RESULTS_ROWS = datasheet_table.rows_of([CASES / "results_rows.toml"])


def results(path):
    lines = datasheet_table.readme_lines(datasheet_table.readings([path], RESULTS_ROWS), RESULTS_ROWS, "test run")
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[2:4] for line in lines if line.startswith("| ")}


def test_results_at_the_worst_corner():
    found = results(CASES / "results_values.csv")
    assert found["Rise time, 10 to 90 %, ns"] == ["8.3", "slow"]
    # the band with the least margin to either limit, and the least sample
    assert found["Positive minus negative pulse width, mean +/- 3 sigma, ns"] == ["-0.22 to 0.189", "slow"]
    assert found["Least gap between a leg's pull-up and pull-down conducting, every sample, ns"] == ["2.9", "tt"]
    assert found["Correct pulses in an eight-cycle burst"] == ["16", "every corner"]
    assert found["Power-down current, both supplies, at 85 C, uA"] == ["1.83 (temp 85 C)", "fast"]
    assert found["Highest output above VDDH, V"] == ["not yet run", "every corner"]


def test_results_worst_in_either_order(tmp_path):
    text = (CASES / "results_values.csv").read_text()
    swapped = (text.replace("rise,tt,5.9", "rise,tt,x").replace("rise,slow,8.3", "rise,slow,5.9")
               .replace("rise,tt,x", "rise,tt,8.3")
               .replace("tt sample 2,2.9", "tt sample 2,3.2").replace("slow sample 2,3.0", "slow sample 2,2.7"))
    path = tmp_path / "values.csv"
    path.write_text(swapped)
    found = results(path)
    assert found["Rise time, 10 to 90 %, ns"] == ["8.3", "tt"]
    assert found["Least gap between a leg's pull-up and pull-down conducting, every sample, ns"] == ["2.7", "slow"]
    reversed_lines = text.splitlines()[:2] + text.splitlines()[:1:-1]
    path.write_text("\n".join(reversed_lines) + "\n")
    assert results(path) == results(CASES / "results_values.csv")


def test_datasheet_marks_figures_not_run():
    spans = datasheet_table.readings([CASES / "results_values.csv"], RESULTS_ROWS)
    lines = datasheet_table.datasheet_lines(spans, RESULTS_ROWS, "test run")
    assert "Run: test run." in lines
    over = next(line for line in lines if line.startswith("Highest output above VDDH"))
    assert over.count("not yet run") == 4
    current = next(line for line in lines if line.startswith("Power-down current"))
    assert "1.83 (temp 85 C)" in current
    assert current.count("n/a") == 3


def test_both_tables_written_and_checked(tmp_path):
    datasheet = tmp_path / "datasheet.rst"
    readme = tmp_path / "README.md"
    datasheet.write_text(f"Title\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nAfter.\n")
    readme.write_text(f"# Title\n\n{datasheet_table.README_BEGIN}\nold\n{datasheet_table.README_END}\n")
    arguments = [str(CASES / "results_values.csv"), "--run", "test run", "--config", str(CASES / "results_rows.toml"),
                 "--datasheet", str(datasheet), "--readme", str(readme)]
    assert datasheet_table.main(arguments + ["--check"]) == 1
    assert datasheet_table.main(arguments) == 0
    assert datasheet_table.main(arguments + ["--check"]) == 0
    assert "| Rise time, 10 to 90 %, ns | at most 12 | 8.3 | slow | extracted core |" in readme.read_text()
    assert datasheet.read_text().endswith(f"{datasheet_table.END}\n\nAfter.\n")

    # a table without its markers, or a missing or garbled values file, writes nothing
    readme.write_text("# Title\n")
    assert datasheet_table.main(arguments) == 2
    assert datasheet_table.main(arguments[:1] + [str(tmp_path / "none.csv")] + arguments[1:]) == 2
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,value\nrise,5.9\n")
    readme.write_text(f"{datasheet_table.README_BEGIN}\n{datasheet_table.README_END}\n")
    before = datasheet.read_text()
    assert datasheet_table.main([str(garbled)] + arguments[1:]) == 2
    assert datasheet.read_text() == before


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.readings([path], RESULTS_ROWS)


def burst_logs(folder, figures):
    for place, (stress, lowest) in figures.items():
        log = folder / "spec" / "burst" / place / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"pulses = 16\nstress_v = {stress}\nvout_min_v = {lowest}\n")


@pytest.mark.parametrize("order", [(4.55, 4.21), (4.21, 4.55)])
def test_burst_figures_worst_of_nominal_and_samples(tmp_path, order):
    figures = {corner: (3.9, -0.7) for corner in datasheet_table.CORNERS}
    figures["fast"] = (order[0], -0.96)
    figures["fast_sample_1"] = (order[1], -0.91)
    figures["fast_sample_2"] = (4.0, -0.98)
    burst_logs(tmp_path, figures)
    found = datasheet_table.burst_figures(tmp_path)
    assert found[("stress_v", "fast")] == 4.55
    assert found[("vout_min_v", "fast")] == -0.98
    assert found[("stress_v", "tt")] == 3.9
    rows = datasheet_table.information(found)
    assert rows[0][3:] == ("4.55", "fast")
    assert rows[1][3:] == ("-0.98", "fast")


def test_burst_figures_missing_or_garbled_fail(tmp_path):
    figures = {corner: (3.9, -0.7) for corner in datasheet_table.CORNERS if corner != "slow"}
    burst_logs(tmp_path, figures)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.burst_figures(tmp_path)
    burst_logs(tmp_path, {"slow": (3.9, -0.7)})
    datasheet_table.burst_figures(tmp_path)
    (tmp_path / "spec" / "burst" / "slow" / "post.log").write_text("stress_v = 3.9\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.burst_figures(tmp_path)
    (tmp_path / "spec" / "burst" / "slow" / "post.log").write_text("stress_v = 3.9\nvout_min_v = -0.7.1\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.burst_figures(tmp_path)
    assert datasheet_table.information(None)[0][2] == ["not yet run"] * 4


def test_results_name_a_corner_not_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrise,tt,5.9,ns,schematic\nrise,fast,4.6,ns,schematic\n")
    assert results(path)["Rise time, 10 to 90 %, ns"] == ["5.9", "tt, not yet run at slow, slow_cold"]
