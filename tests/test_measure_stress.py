import importlib.util

import numpy as np
import pytest

from tables import SCRIPT, run, write_table

VDDH = 3.3
NS = 1e-9
STOP = 100 * NS
DRIVERS = ("drvpp", "drvnp", "drvpn", "drvnn")


def load_measure():
    spec = importlib.util.spec_from_file_location("measure", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load_measure()


def dip(depth, at=50 * NS):
    return [(0.0, 0.0), (at - 5 * NS, 0.0), (at, depth), (at + 5 * NS, 0.0)]


def table(outp=None, outn=None, **nodes):
    # an idle bridge: pull-ups off (gates at VDDH), pull-downs on, pre-driver stages at alternate rails
    columns = {"time": [(0.0, 0.0), (STOP, STOP)], "outp": outp or [(0.0, 0.0)], "outn": outn or [(0.0, 0.0)],
               "gpp": [(0.0, VDDH)], "gnp": [(0.0, VDDH)], "gpn": [(0.0, VDDH)], "gnn": [(0.0, VDDH)],
               "vddh": [(0.0, VDDH)]}
    for driver in DRIVERS:
        for stage, level in (("in", VDDH), ("n1", 0.0), ("n2", VDDH), ("n3", 0.0)):
            columns[f"{driver}_{stage}"] = [(0.0, level)]
    columns.update(nodes)
    grid = sorted({time for points in columns.values() for time, _ in points} | {STOP})
    return {name: np.interp(grid, *zip(*points)) if name != "time" else np.array(grid)
            for name, points in columns.items()}


def test_idle_bridge_sees_the_supply():
    assert measure.stress_figure(table()) == pytest.approx(VDDH)


def test_dip_below_ground_adds_to_the_supply():
    # the idle pull-down has its gate at VDDH and its drain at -0.9 V
    assert measure.stress_figure(table(outp=dip(-0.9))) == pytest.approx(VDDH + 0.9)


def test_rise_above_ground_is_not_a_dip():
    # the same 0.9 V upward is inside the rails and leaves the supply as the largest voltage
    assert measure.stress_figure(table(outp=dip(0.9))) == pytest.approx(VDDH)


@pytest.mark.parametrize("deep, shallow", [("outp", "outn"), ("outn", "outp")])
def test_deeper_dip_of_either_leg(deep, shallow):
    stress = measure.stress_figure(table(**{deep: dip(-0.9, 30 * NS), shallow: dip(-0.5, 60 * NS)}))
    assert stress == pytest.approx(VDDH + 0.9)


def test_output_above_the_supply_stresses_the_pull_down():
    # at 4.0 V the off pull-down has 4.0 V from drain to source
    assert measure.stress_figure(table(outn=dip(4.0))) == pytest.approx(4.0)


@pytest.mark.parametrize("node", ["drvpp_n2", "drvnn_n1", "drvpn_in"])
def test_pre_driver_node_beyond_the_rail(node):
    assert measure.stress_figure(table(**{node: dip(-0.6)})) == pytest.approx(VDDH + 0.6)


def test_gate_kicked_below_ground():
    # a pull-down gate at -0.4 V under a drain at VDDH
    nodes = {"gnp": [(0.0, 0.0), (45 * NS, 0.0), (50 * NS, -0.4), (55 * NS, 0.0)], "outp": [(0.0, VDDH)]}
    assert measure.stress_figure(table(**nodes)) == pytest.approx(VDDH + 0.4)


def test_missing_terminal_fails():
    nodes = table()
    del nodes["drvnp_n3"]
    with pytest.raises(measure.MeasureError, match="drvnp_n3"):
        measure.stress_figure(nodes)


def test_burst_table_without_pre_driver_nodes_fails(tmp_path):
    names = ("time", "outp", "outn", "in1", "in2", "pd", "en", "gpp", "gnp", "gpn", "gnn", "vddh")
    columns = {name: [(0.0, 0.0)] for name in names[1:]}
    path = write_table(tmp_path / "burst.dat", names, columns, STOP)
    result, figures = run("burst", "--start", "400e-9", "--file", path)
    assert result.returncode == 2
    assert "drvpp_in" in result.stderr
    assert figures == {}
