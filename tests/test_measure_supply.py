import pytest

from tables import levels, run, write_table

NAMES = ("time", "outp", "outn", "in1", "in2", "pd", "en", "gpp", "gnp", "gpn", "gnn", "vddh", "vdd")
VDD = 1.2
VDDH = 3.3
TOP = 3.0
NS = 1e-9
EDGE = 1e-9
DEAD = 3 * NS
STOP = 8000 * NS
# counted commands, one positive and one negative after each event
BURSTS = (1500, 5000, 7500)
# commands that the losses cut: VDD falls at 3000 ns, VDDH at 6000 ns
CUT_VDD, CUT_VDDH = 2980, 5980
# the monitor's levels are crossed 8.33 ns (VDD, 20 ns fall) and 22.9 ns (VDDH, 50 ns fall) into each fall
VDD_CROSS = 3000 + 20 * (VDD - 0.7) / VDD
VDDH_CROSS = 6000 + 50 * (VDDH - 2.5) / (VDDH - 1.5)


def supply_table(path, release_vdd=80.0, release_vddh=120.0, quiet_bump=0.02, drop=None, extra=None, dead=DEAD):
    """A run of the five cases with known answers: times in ns, the bumps and excursions in V."""
    commands1 = [(start, start + 114) for start in BURSTS] + [(CUT_VDD, CUT_VDD + 114), (CUT_VDDH, CUT_VDDH + 114)]
    commands2 = [(start + 143, start + 257) for start in BURSTS]

    def train(commands):
        changes = []
        for start, end in commands:
            changes += [(start * NS, VDD), (end * NS, 0.0)]
        return levels(0.0, changes, EDGE)

    outp = [(0.0, 0.0), (500 * NS, 0.0), (505 * NS, quiet_bump), (510 * NS, 0.0)]
    outn = [(0.0, 0.0)]
    gates = {name: [] for name in ("gpp", "gnp", "gpn", "gnn")}
    for polarity, commands in ((+1, commands1), (-1, commands2)):
        out = outp if polarity > 0 else outn
        up, down = ("gpp", "gnp") if polarity > 0 else ("gpn", "gnn")
        for start, end in commands:
            if start in (drop or ()):
                continue
            lead = start + 5
            if start == CUT_VDD:
                trail = VDD_CROSS + release_vdd
            elif start == CUT_VDDH:
                trail = VDDH_CROSS + release_vddh
            else:
                trail = end + 5
            out += [(lead * NS - 2 * NS, 0.0), (lead * NS + 2 * NS, TOP),
                    (trail * NS - 2 * NS, TOP), (trail * NS, 0.0)]
            gates[up] += [((lead - 3) * NS, 0.0), ((trail - 3) * NS, VDDH)]
            gates[down] += [((lead - 3) * NS - dead, 0.0), ((trail - 3) * NS + dead, VDDH)]
    for time, polarity in extra or ():
        (outp if polarity > 0 else outn).extend([((time - 5) * NS, 0.0), (time * NS, TOP), ((time + 20) * NS, 0.0)])
    outp.sort()
    outn.sort()

    vdd = levels(0.0, [(150 * NS, VDD), (3010 * NS, 0.0), (4010 * NS, VDD)], 20 * NS)
    vdd[1:3] = [(100 * NS, 0.0), (200 * NS, VDD)]
    vddh = [(0.0, 0.0), (300 * NS, 0.0), (400 * NS, VDDH), (6000 * NS, VDDH), (6050 * NS, 1.5),
            (7000 * NS, 1.5), (7050 * NS, VDDH)]
    columns = {
        "outp": outp, "outn": outn, "in1": train(commands1), "in2": train(commands2),
        "pd": levels(VDD, [(800 * NS, 0.0)], EDGE),
        "en": levels(0.0, [(1000 * NS, VDD), (3005 * NS, 0.0), (4500 * NS, VDD)], EDGE),
        "gpp": levels(VDDH, gates["gpp"], EDGE / 10), "gnp": levels(VDDH, gates["gnp"], EDGE / 10),
        "gpn": levels(VDDH, gates["gpn"], EDGE / 10), "gnn": levels(VDDH, gates["gnn"], EDGE / 10),
        "vddh": vddh, "vdd": vdd,
    }
    return write_table(path, NAMES, columns, STOP)


def figures_of(path):
    result, figures = run("supply", "--file", path)
    assert result.returncode == 0, result.stderr
    return figures


def test_known_answers(tmp_path):
    figures = figures_of(supply_table(tmp_path / "supply.dat"))
    assert figures["supply_quiet_mv"] == pytest.approx(20, abs=0.1)
    assert figures["supply_release_ns"] == pytest.approx(120, abs=0.5)
    assert figures["supply_pulses"] == 6
    assert figures["dead_ns"] == pytest.approx(3, abs=0.1)


@pytest.mark.parametrize("release_vdd, release_vddh", [(60.0, 150.0), (150.0, 60.0)])
def test_release_is_the_worse_of_both_losses(tmp_path, release_vdd, release_vddh):
    figures = figures_of(supply_table(tmp_path / "supply.dat", release_vdd, release_vddh))
    assert figures["supply_release_ns"] == pytest.approx(150, abs=0.5)


def test_outputs_held_until_the_supply_returns_fail_the_release(tmp_path):
    figures = figures_of(supply_table(tmp_path / "supply.dat", release_vddh=1200.0))
    assert figures["supply_release_ns"] > 900


def test_quiet_counts_only_before_the_first_command(tmp_path):
    figures = figures_of(supply_table(tmp_path / "supply.dat", quiet_bump=0.04))
    assert figures["supply_quiet_mv"] == pytest.approx(40, abs=0.1)
    # an excursion after the first command of the burst is not quiet time, but it is unexpected
    figures = figures_of(supply_table(tmp_path / "late.dat", quiet_bump=0.0, extra=[(1630, +1)]))
    assert figures["supply_quiet_mv"] == pytest.approx(0, abs=0.1)


def test_a_missing_pulse_and_an_unexpected_excursion_each_cost_one(tmp_path):
    assert figures_of(supply_table(tmp_path / "missing.dat", drop=[5143]))["supply_pulses"] == 5
    assert figures_of(supply_table(tmp_path / "extra.dat", extra=[(4200, -1)]))["supply_pulses"] == 5


def test_overlapping_switches_give_a_negative_dead_time(tmp_path):
    figures = figures_of(supply_table(tmp_path / "supply.dat", dead=-2 * NS))
    assert figures["dead_ns"] == pytest.approx(-2, abs=0.1)


@pytest.mark.parametrize("name", ["supply_garbled.dat", "garbled.dat", "no_such_file.dat"])
def test_missing_or_garbled_input_fails(name):
    from tables import ROOT
    result, figures = run("supply", "--file", ROOT / "tests" / "cases" / name)
    assert result.returncode == 2
    assert not figures
