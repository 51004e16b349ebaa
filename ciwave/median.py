import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import kits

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


def report(figures, command, where):
    lines = [
        "# Kit median",
        "",
        f"Made by `{command}` (ciwave/median.py) at {where}, from the report.json that signoff writes for each "
        "library under build/signoff. `make signoff` judges tt alone, so the figures of the dropped corners come "
        "from a signoff run whose configuration lists every corner's Liberty.",
        "",
        "Signoff's reference check takes the median error of our delays and slews against the kit's tables of "
        f"each corner. The specification bounds it by [limits] {LIMIT}, and a corner over that bound is dropped "
        "from the Liberty.",
        "",
        "The arcs column counts signoff's items of that corner that agree with its own ngspice runs within "
        "[limits] arc_error_pct or arc_error_ps.",
        "",
        "| Library | Corner | Kit median (%) | Limit (%) | Verdict | Arcs items passed |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {median.library} | {median.corner} | {median.value:.4f} | {median.limit:g} | {median.verdict} "
              f"| {median.arcs_passed} of {median.arcs} |"
              for signoff in figures for median in signoff.medians]
    lines += ["", "Signoff's own verdict on each library:", ""]
    lines += [f"- {signoff.library}: {signoff.verdict}" for signoff in figures]
    return "\n".join(lines) + "\n"
