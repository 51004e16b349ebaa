import itertools

import numpy as np
import pytest

from ciwave import build, kits, liberty, nldm
from ciwave.tables.stage import Arc

CELL = "sky130_fd_sc_hd__a21oi_2"
CORNER = "tt_025C_1v80"
SIDES = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]

# Delay of each side state as a + b * slew + c * load in seconds, by output edge. A different side
# state is the slowest on each edge and for the pin capacitance.
LINES = {True: [(20e-12, 0.2, 1e3), (30e-12, 0.2, 1e3), (25e-12, 0.2, 1e3)],
         False: [(50e-12, 0.3, 2e3), (40e-12, 0.3, 2e3), (45e-12, 0.3, 2e3)]}
PIN_CHARGE = [2.1e-15, 2.3e-15, 2.6e-15]


class Table:
    def __init__(self, arc):
        self.arc = arc


class Side(nldm.StackCharacteriser):
    def __init__(self, number):
        self.number = number
        self.arc = Arc("B1", "Y", SIDES[number])

    def run(self, slews, loads, input_rising, output_rising):
        a, b, c = LINES[output_rising][self.number]
        delay = a + b * np.asarray(slews) + c * np.asarray(loads)
        return delay, delay * (2.0 if output_rising else 3.0) + self.number * 1e-12

    def pin_capacitance(self):
        return PIN_CHARGE[self.number]


@pytest.fixture(scope="module")
def kit():
    specification = kits.read_specification("signoff/hd.limits.toml")
    return liberty.read_kit(specification.kit.liberty_path(CORNER), CELL)


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_slowest_of_three_side_states_in_every_order(kit, order, monkeypatch):
    tables = [Table(Arc("B1", "Y", SIDES[k])) for k in order]
    monkeypatch.setattr(nldm, "characteriser", lambda request, table, limits: Side(SIDES.index(table.arc.side)))
    request = nldm.CellRequest(
        library="hd", cell=CELL, corner=kits.read_specification("signoff/hd.limits.toml").corner(CORNER),
        tables=tables, wiring_nets=[], wiring=np.zeros((0, 0)), kit=kit, function="!((A1&A2) | B1)",
        senses={"B1": ("negative_unate", [table.arc.side for table in tables])}, label=CELL)

    tally = nldm.Tally()
    cell = nldm.characterise_cell(request, tally)

    pin = next(p for p in cell.pins if p.name == "B1")
    assert pin.capacitance == max(PIN_CHARGE)
    assert tally.held == {("B1", "negative_unate", "cell_rise"): (SIDES[1], False),
                          ("B1", "negative_unate", "cell_fall"): (SIDES[0], True)}
    arc = next(p for p in cell.pins if p.name == "Y").timing[0]
    for rising, slowest, delay_name, transition_name, factor in ((True, 1, "cell_rise", "rise_transition", 2.0),
                                                                 (False, 0, "cell_fall", "fall_transition", 3.0)):
        table = getattr(arc, delay_name)
        slews, loads = np.meshgrid(table.index_1, table.index_2, indexing="ij")
        a, b, c = LINES[rising][slowest]
        delay = a + b * slews + c * loads
        np.testing.assert_allclose(table.values, delay, rtol=1e-12)
        np.testing.assert_allclose(getattr(arc, transition_name).values, delay * factor + slowest * 1e-12, rtol=1e-12)


class Outside(Side):
    def run(self, slews, loads, input_rising, output_rising):
        raise nldm.ArcError(f"{CELL} B1: case 0: Y left the table grid at t=1.5e-11 s (-0.363 V)")


def test_arc_that_fails_is_left_out_and_the_cell_stays(kit, monkeypatch):
    tables = [Table(Arc("A1", "Y", (("A2", 1), ("B1", 0))))] + [Table(Arc("B1", "Y", side)) for side in SIDES]
    monkeypatch.setattr(nldm, "characteriser", lambda request, table, limits:
                        Side(0) if table.arc.input == "A1" else Outside(SIDES.index(table.arc.side)))
    request = nldm.CellRequest(
        library="hd", cell=CELL, corner=kits.read_specification("signoff/hd.limits.toml").corner(CORNER),
        tables=tables, wiring_nets=[], wiring=np.zeros((0, 0)), kit=kit, function="!((A1&A2) | B1)",
        senses={"A1": ("negative_unate", [tables[0].arc.side]), "B1": ("negative_unate", SIDES)}, label=CELL)
    tally = nldm.Tally()

    cell = nldm.characterise_cell(request, tally)

    assert [arc.related_pin for arc in next(p for p in cell.pins if p.name == "Y").timing] == ["A1"]
    assert list(tally.left_out) == ["B1"] and "left the table grid" in tally.left_out["B1"]
    assert next(p for p in cell.pins if p.name == "B1").capacitance == max(PIN_CHARGE)

    request.senses = {"B1": ("negative_unate", SIDES)}
    request.tables = tables[1:]
    with pytest.raises(nldm.ArcError, match="every arc is left out"):
        nldm.characterise_cell(request, nldm.Tally())


def row(cell, corner, left_out):
    return {"cell": cell, "corner": corner, "left_out": left_out}


def test_left_out_arcs_against_pending():
    rows = [row("o21ai_2", "ss", {"B1": "left the grid"}), row("a21oi_2", "ss", {})]
    listed = "ciwave:left_out:o21ai_2/ss/B1  left the grid\n"
    assert build.left_out_problems(rows, listed) == []

    unlisted = build.left_out_problems(rows, "")
    assert len(unlisted) == 1 and "o21ai_2/ss/B1 is left out and not in signoff/pending" in unlisted[0]

    stale = build.left_out_problems(rows, listed + "ciwave:left_out:a21oi_2/ss/A1  was out\n")
    assert len(stale) == 1 and "a21oi_2/ss/A1 is in signoff/pending but the arc is in the Liberty" in stale[0]

    # A row of a cell or corner that this build did not make is not judged
    assert build.left_out_problems(rows, listed + "ciwave:left_out:a21oi_2/ff/B1  out\n") == []


class Crossing(Side):
    """Side 0 is slower by 1 ps below 0.1 ns of slew and side 1 by more above it; side 1 adds up to more."""

    def run(self, slews, loads, input_rising, output_rising):
        slews = np.asarray(slews)
        delay = 50e-12 + 0.2 * slews + 1e3 * np.asarray(loads)
        if self.number == 0:
            delay = delay + 1e-12
        else:
            delay = delay + 0.05 * slews
        return delay, delay * 2.0 + self.number * 10e-12


def test_crossing_side_states_give_one_side_state_a_table_and_the_gap(kit, monkeypatch):
    tables = [Table(Arc("B1", "Y", side)) for side in SIDES[:2]]
    monkeypatch.setattr(nldm, "characteriser", lambda request, table, limits: Crossing(SIDES.index(table.arc.side)))
    request = nldm.CellRequest(
        library="hd", cell=CELL, corner=kits.read_specification("signoff/hd.limits.toml").corner(CORNER),
        tables=tables, wiring_nets=[], wiring=np.zeros((0, 0)), kit=kit, function="!((A1&A2) | B1)",
        senses={"B1": ("negative_unate", SIDES[:2])}, label=CELL)
    tally = nldm.Tally()

    cell = nldm.characterise_cell(request, tally)

    arc = next(p for p in cell.pins if p.name == "Y").timing[0]
    slews, loads = np.meshgrid(arc.cell_rise.index_1, arc.cell_rise.index_2, indexing="ij")
    delay = 50e-12 + 0.25 * slews + 1e3 * loads
    np.testing.assert_allclose(arc.cell_rise.values, delay, rtol=1e-12)
    np.testing.assert_allclose(arc.rise_transition.values, 2.0 * delay + 10e-12, rtol=1e-12)

    # Side 0 is slower by 1 ps less 0.05 of the kit's smallest slew
    smallest = min(kit_arc.indexes["cell_rise"][0][0] for kit_arc in kit.cell.arcs if kit_arc.related_pin == "B1")
    assert tally.side_gap == pytest.approx(1e-12 - 0.05 * smallest, rel=1e-9)


def test_a_select_pin_gets_a_group_for_each_sense():
    up, down = (("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))
    senses = {"S": {up: "positive_unate", down: "negative_unate"}}
    expected = [("positive_unate", [up]), ("negative_unate", [down])]
    assert nldm.groups("S", "non_unate", [up, down], senses) == expected
    assert nldm.groups("S", "non_unate", [down, up], senses) == expected

    # A unate pin, or a non-unate one whose side states are not all known, keeps one group
    assert nldm.groups("A0", "positive_unate", [up, down], {}) == [("positive_unate", [up, down])]
    assert nldm.groups("S", "non_unate", [up, down], {"S": {up: "positive_unate"}}) == [("non_unate", [up, down])]
    assert nldm.groups("S", "non_unate", [up], senses) == [("positive_unate", [up])]
