import gzip
import re

import numpy as np
import pytest

from ciwave.kits import kit
from ciwave.liberty import (
    Arc,
    Cell,
    Header,
    LibertyError,
    Library,
    OperatingConditions,
    PgPin,
    Pin,
    Table,
    Units,
    bilinear,
    kit_subset,
    ramp,
    read_kit,
    refine,
    write_library,
)

NS = 1e-9
PF = 1e-12
SLEWS = np.geomspace(0.01, 1.5, 7) * NS
LOADS = np.geomspace(0.0005, 0.33, 7) * PF


# BILINEAR

def test_bilinear_off_grid_in_last_interval_and_beyond():
    index_1 = np.array([0.01, 0.1, 0.5])
    index_2 = np.array([0.001, 0.01, 0.1])
    table = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]])

    for x1, x2 in [(0.3, 0.04), (0.7, 0.2), (0.005, 0.0005)]:
        i = 1 if x1 > 0.1 else 0
        j = 1 if x2 > 0.01 else 0
        t = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
        u = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
        expected = (
            (1 - t) * (1 - u) * table[i, j]
            + t * (1 - u) * table[i + 1, j]
            + (1 - t) * u * table[i, j + 1]
            + t * u * table[i + 1, j + 1]
        )
        assert bilinear(index_1, index_2, table, x1, x2) == pytest.approx(expected, rel=1e-12)


# REFINE

class Engine:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, slews, loads):
        self.calls.append(list(zip(slews.tolist(), loads.tolist())))
        return {"cell_rise": self.function(slews / NS, loads / PF) * NS}

    @property
    def points(self):
        return [point for call in self.calls for point in call]


def crossing(slew, load):
    return 0.02 - 0.06 * slew - 0.05 * slew**2 + 2.0 * load + 0.8 * slew * load - 1.5 * load**2


def test_refine_converges_on_delays_that_cross_zero():
    engine = Engine(crossing)
    index_1, index_2, tables = refine(engine, SLEWS, LOADS)

    assert crossing(SLEWS[-1] / NS, LOADS[0] / PF) < 0 < crossing(SLEWS[0] / NS, LOADS[0] / PF)
    assert 7 < len(index_1) < 24 and 7 < len(index_2) < 24
    assert set(SLEWS) <= set(index_1) and set(LOADS) <= set(index_2)
    assert len(set(engine.points)) == len(engine.points)
    assert len(engine.calls) <= 2 + len(index_1) + len(index_2) - 14
    expected = crossing(index_1[:, None] / NS, index_2[None, :] / PF) * NS
    np.testing.assert_allclose(tables["cell_rise"], expected, rtol=1e-12)


def test_refine_adds_points_only_where_needed():
    engine = Engine(lambda slew, load: 0.03 + 0.2 * slew + 2.0 * load + 0.5 * slew * load)
    index_1, index_2, _ = refine(engine, SLEWS, LOADS)
    assert np.array_equal(index_1, SLEWS) and np.array_equal(index_2, LOADS)
    assert len(engine.calls) == 2

    kink = 0.3
    engine = Engine(lambda slew, load: 0.03 + 0.2 * slew + 2.0 * load + 0.2 * np.maximum(slew - kink, 0) ** 2)
    index_1, index_2, _ = refine(engine, SLEWS, LOADS)
    added = sorted(set(index_1) - set(SLEWS))
    assert added and min(added) > SLEWS[SLEWS < kink * NS].max()
    assert np.array_equal(index_2, LOADS)


def test_refine_raises_when_too_curved_for_the_limit():
    engine = Engine(lambda slew, load: np.exp(slew / 0.02) * 1e-3 + load)
    with pytest.raises(LibertyError, match="limit of 24"):
        refine(engine, SLEWS, LOADS)


PROBE = ((SLEWS[3] + SLEWS[4]) / 2, LOADS[2])


def bumped(base, size, relative):
    def function(slew, load):
        value = base(slew, load)
        at = np.isclose(slew * NS, PROBE[0], rtol=1e-12, atol=0) & np.isclose(load * PF, PROBE[1], rtol=1e-12, atol=0)
        bump = value / (1 - size) if relative else value + size / NS
        return np.where(at, bump, value)

    return function


@pytest.mark.parametrize(
    "size, relative, added",
    [(0.011, True, True), (0.009, True, False), (0.41e-12, False, True), (0.39e-12, False, False)],
)
def test_refine_tolerance_edge(size, relative, added):
    base = (lambda slew, load: 0.05 + 0.1 * slew + 2 * load) if relative else (lambda slew, load: 0.01 + 0.001 * slew)
    index_1, index_2, _ = refine(Engine(bumped(base, size, relative)), SLEWS, LOADS)
    assert set(index_1) - set(SLEWS) == ({PROBE[0]} if added else set())
    assert np.array_equal(index_2, LOADS)


# KIT READER

def kit_index(path, cell):
    """Slew index, load index and first row of values of the cell's first cell_rise, read from the text."""
    text = gzip.open(path, "rt").read() if path.suffix == ".gz" else path.read_text()
    group = text[text.index(f'cell ("{cell}")'):]
    table = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);'
                      r'\s*values\("([^"]+)"', group)
    return [np.array([float(value) for value in table.group(k).split(",")]) for k in (1, 2, 3)]


@pytest.mark.parametrize("name, derate, waveform", [("sky130hd", 1.0, "ramp"), ("sky130hdll", 0.75, None)])
def test_read_kit_inv_2(name, derate, waveform):
    library = kit(name)
    path = library.liberty_path("tt_025C_1v80")
    cell = f"{library.library}__inv_2"
    result = read_kit(path, cell)

    header = result.header
    assert header.slew_derate_from_library == derate
    assert header.normalized_driver_waveform == waveform
    assert (header.input_threshold_pct_rise, header.output_threshold_pct_fall) == (50, 50)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (20, 80)
    assert (header.units.time, header.units.capacitance) == (NS, PF)
    assert header.operating_conditions == OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0)
    assert result.cell.pins == {"A": "input", "Y": "output"}
    assert {pg_pin.name for pg_pin in result.cell.pg_pins} == {"VGND", "VNB", "VPB", "VPWR"}

    [arc] = result.cell.arcs
    assert (arc.pin, arc.related_pin, arc.timing_sense) == ("Y", "A", "negative_unate")
    slews, loads, first_row = kit_index(path, cell)
    np.testing.assert_allclose(arc.indexes["cell_rise"][0], slews * NS, rtol=1e-12)
    np.testing.assert_allclose(arc.indexes["cell_rise"][1], loads * PF, rtol=1e-12)
    assert arc.values["cell_rise"].shape == (len(slews), len(loads))
    np.testing.assert_allclose(arc.values["cell_rise"][0], first_row * NS, rtol=1e-12)


def garble(text, how):
    head = text[: text.index("    cell (")]
    start = text.index('cell ("sky130_fd_sc_hd__inv_2")')
    cell = text[start : text.index('cell ("sky130_fd_sc_hd__inv_4")')]
    if how == "lost brace":
        cell = cell.replace("}", "", 1)
    if how == "no index":
        cell = re.sub(r'(cell_rise \("del_1_7_7"\) \{\s*)index_1\([^)]*\);', r"\1", cell)
    if how == "truncated":
        cell = cell[: len(cell) // 2]
    return head + cell + "}\n"


def test_read_kit_errors(tmp_path):
    path = kit("sky130hd").liberty_path("tt_025C_1v80")
    with pytest.raises(LibertyError, match="no kit Liberty"):
        read_kit(tmp_path / "missing.lib", "sky130_fd_sc_hd__inv_2")
    with pytest.raises(LibertyError, match="no cell nokit_inv_2"):
        read_kit(path, "nokit_inv_2")

    text = path.read_text()
    for how, message in [("lost brace", "do not balance"), ("no index", "no index_1"), ("truncated", "not closed")]:
        copy = tmp_path / f"{how.replace(' ', '_')}.lib"
        copy.write_text(garble(text, how))
        with pytest.raises(LibertyError, match=message):
            read_kit(copy, "sky130_fd_sc_hd__inv_2")


# WRITER

def header(waveform):
    return Header(
        units=Units(),
        input_threshold_pct_rise=50.0,
        input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0,
        slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0,
        slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=0.75,
        nom_process=1.0,
        nom_voltage=1.8,
        nom_temperature=25.0,
        operating_conditions=OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0),
        voltage_map={"VPWR": 1.8, "VGND": 0.0},
        normalized_driver_waveform=waveform,
    )


def inverter(waveform="ramp", values=None):
    slews = np.array([0.01, 0.1, 1.0]) * NS
    loads = np.array([0.001, 0.01, 0.05, 0.2]) * PF
    if values is None:
        values = (0.012 + 0.3 * slews[:, None] / NS + 4.0 * loads[None, :] / PF) * NS
    fall = Table(slews[:2], loads, values[:2] * 0.8)
    rise = Table(slews, loads, values)
    arc = Arc("A", "negative_unate", cell_rise=rise, cell_fall=fall, rise_transition=rise, fall_transition=fall)
    supply = dict(related_power_pin="VPWR", related_ground_pin="VGND", max_transition=1.5e-9)
    pins = [
        Pin("A", "input", capacitance=4.5e-15, rise_capacitance=4.6e-15, fall_capacitance=4.4e-15, **supply),
        Pin("Y", "output", max_capacitance=0.2e-12, function="(!A)", timing=[arc], **supply),
    ]
    pg_pins = [PgPin("VPWR", "primary_power", "VPWR"), PgPin("VGND", "primary_ground", "VGND")]
    conditions = OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0)
    return Library("ciwave_test", header(waveform), conditions, [Cell("test_inv_2", 3.75, pg_pins, pins)])


@pytest.mark.parametrize("waveform", ["ramp", None])
def test_write_library_reads_back(tmp_path, waveform):
    path = tmp_path / "inv.lib"
    library = inverter(waveform)
    write_library(path, library)
    again = read_kit(path, "test_inv_2")
    rise = library.cells[0].pins[1].timing[0].cell_rise
    for read, written in zip(again.cell.arcs[0].indexes["cell_rise"], (rise.index_1, rise.index_2)):
        np.testing.assert_allclose(read, written, rtol=1e-9)
    assert again.header.normalized_driver_waveform == waveform


def load_first(text, name, table):
    """The text with one table's group rewritten on a template whose first variable is the load."""
    rows = ", ".join(f'"{", ".join(f"{value / NS:.9g}" for value in row)}"' for row in table.values.T)
    group = (f'{name} ("load_first") {{ index_1 ("{", ".join(f"{load / PF:.9g}" for load in table.index_2)}"); '
             f'index_2 ("{", ".join(f"{slew / NS:.9g}" for slew in table.index_1)}"); values ({rows}); }}')
    text = re.sub(rf"{name} \(\"del_1_\d_\d\"\) \{{[^}}]*\}}", group, text, count=1)
    template = ('lu_table_template ("load_first") { variable_1 : "total_output_net_capacitance"; '
                'variable_2 : "input_net_transition"; }\n')
    return text.replace("    lu_table_template (", "    " + template + "    lu_table_template (", 1)


def test_kit_values_by_slew_and_load(tmp_path):
    path = tmp_path / "inv.lib"
    library = inverter()
    write_library(path, library)
    timing = library.cells[0].pins[1].timing[0]
    arc = read_kit(path, "test_inv_2").cell.arcs[0]
    for name in ("cell_rise", "cell_fall"):
        np.testing.assert_allclose(arc.values[name], getattr(timing, name).values, rtol=1e-9)

    # A template with the load first holds the values transposed, and they read back by slew and load
    path.write_text(load_first(path.read_text(), "cell_rise", timing.cell_rise))
    assert 'cell_rise ("load_first")' in path.read_text()
    again = read_kit(path, "test_inv_2").cell.arcs[0]
    np.testing.assert_allclose(again.values["cell_rise"], timing.cell_rise.values, rtol=1e-9)
    np.testing.assert_allclose(again.indexes["cell_rise"][0], timing.cell_rise.index_1, rtol=1e-9)


def test_kit_values_of_the_wrong_count_fail(tmp_path):
    path = tmp_path / "inv.lib"
    write_library(path, inverter())
    text = path.read_text()
    start = text.index('cell_rise ("del_1_3_4")')
    cut = text[:start] + text[start:].replace('"0.019, ', '"', 1)
    path.write_text(cut)
    with pytest.raises(LibertyError, match="cell_rise has 11 values for an index of 3 by 4"):
        read_kit(path, "test_inv_2")


def test_ramp_spans_the_derated_slew():
    voltages, times = ramp(header("ramp"), np.array([0.6]))
    np.testing.assert_allclose(times, [[0.0, 0.375, 0.75]])
    assert list(voltages) == [0.0, 0.5, 1.0]


def test_write_library_invalid_leaves_no_file(tmp_path):
    values = np.full((3, 4), 0.1e-9)
    values[1, 2] = np.nan
    broken = inverter(values=values)
    reversed_index = inverter()
    reversed_index.cells[0].pins[1].timing[0].cell_rise.index_2 = np.array([0.01, 0.001, 0.05, 0.2]) * PF

    for library in (broken, reversed_index):
        with pytest.raises(LibertyError):
            write_library(tmp_path / "inv.lib", library)
    assert list(tmp_path.iterdir()) == []


def test_write_library_with_every_cell_left_out(tmp_path):
    library = inverter("ramp")
    library.cells = []
    write_library(tmp_path / "empty.lib", library)
    text = (tmp_path / "empty.lib").read_text()
    assert "cell (" not in text and "normalized_driver_waveform" not in text


def test_kit_subset_holds_the_named_cells_alone(tmp_path):
    path = kit("sky130hdll").liberty_path("tt_025C_1v80")
    target = kit_subset(path, ["sky130_fd_sc_hdll__buf_8", "sky130_fd_sc_hdll__mux2_1"], tmp_path / "subset.lib")
    text = target.read_text()
    assert len(re.findall(r"^\s*cell\s*\(", text, re.M)) == 2
    assert read_kit(target, "sky130_fd_sc_hdll__mux2_1").cell.name == "sky130_fd_sc_hdll__mux2_1"
    with pytest.raises(LibertyError, match="no cell sky130_fd_sc_hdll__nand3_1"):
        read_kit(target, "sky130_fd_sc_hdll__nand3_1")
    with pytest.raises(LibertyError, match="no cell nokit"):
        kit_subset(path, ["nokit"], tmp_path / "none.lib")
