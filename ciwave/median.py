import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kits, liberty, plain

LIMIT = "reference_extracted_pct"
WITHIN = "within the limit"
DROPPED = "over the limit: dropped from the Liberty"


class MedianError(Exception):
    pass


@dataclass(frozen=True)
class Median:
    library: str
    corner: str
    value: float
    limit: float
    status: str
    arcs_passed: int = 0
    arcs: int = 0

    @property
    def verdict(self):
        return DROPPED if self.status == "fail" else WITHIN


@dataclass(frozen=True)
class Signoff:
    library: str
    verdict: str
    medians: tuple


def figure_key(corner):
    return f"kit_median_error_{corner}_extracted_pct"


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def limit(specification, path):
    value = specification.limits.get(LIMIT)
    if value is None:
        raise MedianError(f"{path}: no [limits] {LIMIT}")
    if not number(value):
        raise MedianError(f"{path}: [limits] {LIMIT} is {value!r}, not a number")
    return float(value)


def load(path):
    if not path.exists():
        raise MedianError(f"no signoff report at {path} (make signoff writes it)")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MedianError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(data, dict):
        raise MedianError(f"{path}: holds a {type(data).__name__}, not signoff's report object")
    return data


def section(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise MedianError(f"{path}: no \"{key}\" object")
    return value


def gate(data, corner, path):
    name = f"{corner}/extracted"
    items = section(section(data, "checks", path), "reference", path).get("items")
    if not isinstance(items, list):
        raise MedianError(f"{path}: the reference check has no items")
    for item in items:
        if isinstance(item, dict) and item.get("name") == name:
            return item.get("status")
    raise MedianError(f"{path}: the reference check has no item {name}")


def arcs_items(data, corner, path):
    """Passed and total arcs items of a corner in signoff's arcs check."""
    items = section(section(data, "checks", path), "arcs", path).get("items")
    if not isinstance(items, list):
        raise MedianError(f"{path}: the arcs check has no items")
    found = [item for item in items if isinstance(item, dict) and f"/{corner}/" in str(item.get("name"))]
    return sum(item.get("status") == "pass" for item in found), len(found)


def read(root, library, build="build"):
    specification_path = Path(root) / "signoff" / f"{library}.limits.toml"
    specification = kits.read_specification(specification_path)
    bound = limit(specification, specification_path)

    path = Path(root) / build / "signoff" / library / "report.json"
    data = load(path)
    figures = section(data, "figures", path)
    verdict = data.get("verdict")
    if not isinstance(verdict, str):
        raise MedianError(f"{path}: no signoff verdict")

    medians = []
    for corner in specification.corners:
        key = figure_key(corner.name)
        if key not in figures:
            raise MedianError(f"{path}: no figure {key} for corner {corner.name} of {specification_path}")
        value = figures[key]
        if not number(value):
            raise MedianError(f"{path}: figure {key} is {value!r}, not a number")

        # The verdict is signoff's own item, not our reading of the figure against the limit
        status = gate(data, corner.name, path)
        if status not in ("pass", "fail"):
            raise MedianError(f"{path}: signoff's item {corner.name}/extracted has status {status!r}")
        median = Median(library, corner.name, float(value), bound, status, *arcs_items(data, corner.name, path))
        medians.append(median)
    return Signoff(library, verdict, tuple(medians))


def run(root, libraries, build="build"):
    return [read(root, library, build) for library in libraries]


# REPORT

def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(row) + " |" for row in rows]


def sample_of(samples, library, corner):
    for sample in samples:
        if (sample.library, sample.corner) == (library, corner):
            return sample
    raise MedianError(f"no plain netlist sample for {library} {corner}")


def signed(points):
    return f"{float(np.median([point.error for point in points])):+.1f}"


def plain_section(samples):
    lines = [
        "## Plain netlists",
        "",
        "The plain netlist median is the median error of the kit's own netlists against the kit's tables, so it "
        "shows how far the tables lie from ngspice before any model of ours enters.",
        "",
        f"- The sample is arc {' and '.join(f'{pin} of {cell}' for cell, pin in plain.SAMPLE)}, with the side "
        "state that ngspice's operating points of the netlist sensitise, at the first, middle and last point of "
        "both kit indexes, for both input edges. That gives "
        f"{len(plain.SAMPLE) * len(plain.POSITIONS) ** 2 * len(liberty.TABLES)} delays and slews for each library "
        "and corner.",
        "- The netlist is the kit's SPICE or CDL with the parameters that the FET models declare. CDL's layout "
        "annotations are dropped.",
        "- The deck (ciwave/decks/plain_ramp.sp) loads the whole `.lib` section of the corner and keeps ngspice's "
        "default tolerances with gear integration. It drives a straight ramp set by the kit's slew thresholds "
        "and slew_derate_from_library, and measures at the kit's thresholds.",
        "- Each error is (ngspice - kit) / kit, and the median is taken of their sizes. A delay near zero gives "
        "a large error, which the median takes as it is.",
        "",
        "Signed medians of each table kind (%):",
        "",
    ]
    lines += table(["Library", "Corner", "Plain netlist median (%)"] + list(liberty.TABLES), [
        [sample.library, sample.corner, f"{sample.median:.2f}"]
        + [signed([point for point in sample.points if point.table == name]) for name in liberty.TABLES]
        for sample in samples])
    return lines + [""] + driver_section(samples)


def position_medians(sample, axis):
    """Median size of the delay errors at the first, middle and last index of one axis."""
    delays = [point for point in sample.points if point.table.startswith("cell_")]
    positions = sorted({getattr(point, axis) for point in delays})
    if len(positions) != len(plain.POSITIONS):
        raise MedianError(f"{sample.library} {sample.corner}: the sample's delays lie at {axis} indexes {positions}, "
                          f"not at {len(plain.POSITIONS)} positions")
    return [plain.median([point.error for point in delays if getattr(point, axis) == position])
            for position in positions]


def ramp_driven(sample):
    return sample.driver_model in (None, "ramp")


def driver_section(samples):
    lines = [
        "## Input driver",
        "",
        "The kit's Liberty names the input driver of its characteriser in driver_model. Our deck drives a "
        "straight ramp in every library. A predriver's waveform departs from a ramp more as the slew grows, so "
        "where the kit used one, its delays would part from the plain netlist's more at the last slew than at "
        "the first. The table gives the median size of the delay errors at each index position.",
        "",
    ]
    lines += table(["Library", "driver_model", "Corner", "First slew (%)", "Middle slew (%)", "Last slew (%)",
                    "First load (%)", "Middle load (%)", "Last load (%)"], [
        [sample.library, str(sample.driver_model), sample.corner]
        + [f"{value:.1f}" for value in position_medians(sample, "slew") + position_medians(sample, "load")]
        for sample in samples])

    driven = [sample for sample in samples if not ramp_driven(sample)]
    ramps = [sample for sample in samples if ramp_driven(sample)]
    if not driven:
        return lines + ["", "No library of this run names a driver other than a ramp."]
    lines += ["", "Growth of the delay error from the first slew to the last, in points:", ""]
    def growth_of(sample):
        slews = position_medians(sample, "slew")
        return slews[-1] - slews[0]

    rows = []
    for sample in driven:
        growth = growth_of(sample)
        others = [other for other in ramps if other.corner == sample.corner]
        ramp_growth = [growth_of(other) for other in others]
        exceeds = bool(ramp_growth) and growth > max([0.0] + ramp_growth)
        rows.append([sample.library, sample.corner, f"{growth:+.1f}",
                     ", ".join(f"{other.library} {value:+.1f}" for other, value in zip(others, ramp_growth)) or "none",
                     "yes" if exceeds else "no"])
    lines += table(["Library", "Corner", "Growth", "Ramp-driven libraries", "Grows, and more than every ramp library"],
                   rows)
    lines += ["", "We have not simulated a predriver waveform, so this compares libraries, not waveforms. A growth "
              "beyond the ramp libraries' is a difference that a predriver would explain, not a proof of one."]
    return lines


def report(figures, samples, command, where):
    lines = [
        "# Kit median",
        "",
        f"Made by `{command}` (ciwave/median.py and ciwave/plain.py) at {where}. Signoff's medians come from the "
        "report.json that signoff writes for each library under build/signoff. `make signoff` judges tt alone, so "
        "the figures of the dropped corners come from a signoff run whose configuration lists every corner's "
        "Liberty. The plain netlist medians come from the ngspice runs of the same command.",
        "",
        "Signoff's reference check takes the median error of our delays and slews against the kit's tables of "
        f"each corner. The specification bounds it by [limits] {LIMIT}, and a corner over that bound is dropped "
        "from the Liberty. The arcs column counts signoff's items of that corner that agree with its own ngspice "
        "runs within [limits] arc_error_pct or arc_error_ps.",
        "",
    ]
    lines += table(["Library", "Corner", "Signoff median (%)", "Plain netlist median (%)", "Limit (%)", "Verdict",
                    "Arcs items passed"], [
        [median.library, median.corner, f"{median.value:.4f}",
         f"{sample_of(samples, median.library, median.corner).median:.2f}", f"{median.limit:g}", median.verdict,
         f"{median.arcs_passed} of {median.arcs}"]
        for signoff in figures for median in signoff.medians])
    lines += ["", "Signoff's own verdict on each library:", ""]
    lines += [f"- {signoff.library}: {signoff.verdict}" for signoff in figures]
    lines += [""] + plain_section(samples)
    return "\n".join(lines) + "\n"


def plain_report(samples, command, where):
    lines = ["# Plain netlist median", "", f"Made by `{command}` (ciwave/plain.py) at {where}.", ""]
    lines += plain_section(samples)
    return "\n".join(lines) + "\n"
