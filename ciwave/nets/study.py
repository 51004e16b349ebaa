import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kits, liberty
from . import compare, extract, layout, opensta, rc, spef

CORNER = "tt_025C_1v80"
GENERATED = "tests/cases/nets.toml"
ROUTED = "tests/cases/gcd"
PENDING = re.compile(r"^ciwave:nets:(\S+)\s")


class StudyError(Exception):
    pass


@dataclass
class NetSet:
    """Nets read together by OpenSTA, with one SPEF pair and one Verilog module."""

    name: str
    library: str
    nets: list
    shared_instances: bool

    def prefix(self, net):
        return "" if self.shared_instances else f"{net.name}_"


@dataclass
class Outcome:
    items: list
    detailed: list
    reduced: list
    kit_cells: list


def generated_sets(root, build, log=print):
    """Lay out and extract the generated nets afresh, one set per library."""
    try:
        nets = layout.read_nets(Path(root) / GENERATED)
        clock = time.time()
        paths = extract.extract(nets, Path(root) / build / "nets" / "extracted")
    except (layout.LayoutError, extract.ExtractError) as error:
        raise StudyError(str(error)) from None
    log(f"generated: {len(paths)} nets laid out and extracted in {time.time() - clock:.0f} s")

    sets = []
    for library in sorted({net.library for net in nets}):
        chosen = [path for path in paths if path.parent.name == library]
        short = library.split("_")[-1]
        sets.append(NetSet(f"generated_{short}", short, read_nets(chosen), False))
    return sets


def routed_set(root):
    paths = sorted((Path(root) / ROUTED).glob("*.spice"))
    if not paths:
        raise StudyError(f"no routed nets in {Path(root) / ROUTED}")
    return NetSet("gcd", "hd", read_nets(paths), True)


def read_nets(paths):
    nets = []
    for path in paths:
        try:
            nets.append(rc.read(Path(path).read_text(), str(path)))
        except rc.NetError as error:
            raise StudyError(str(error)) from None
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise StudyError(f"two nets share a name among {names}")
    return nets


def liberty_cell_names(path):
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([A-Za-z0-9_]+)\"?\s*\)", Path(path).read_text(), re.MULTILINE))


def liberty_files(root, build, specification):
    """Our Liberty at tt, and the kit's for cells that ciwave has not characterised yet."""
    ours = Path(root) / build / "lib" / f"ciwave_{specification.kit.library}__{CORNER}.lib"
    if not ours.exists():
        raise StudyError(f"no Liberty at {ours}; run ciwave build first")
    return ours, liberty_cell_names(ours)


def study(root, build, sets, log=print):
    root = Path(root)
    outcomes = {}
    for net_set in sets:
        specification = kits.read_specification(root / "signoff" / f"{net_set.library}.limits.toml")
        vdd = specification.corner(CORNER).vdd
        clock = time.time()
        items = compare.compare(net_set.nets, vdd)
        log(f"{net_set.name}: {len(items)} nets reduced and compared in {time.time() - clock:.0f} s")

        folder = root / build / "nets" / net_set.name
        folder.mkdir(parents=True, exist_ok=True)
        module = f"nets_{net_set.name}"
        verilog = folder / f"{module}.v"
        verilog.write_text(spef.verilog(items, module, net_set.prefix))
        full = folder / f"{module}.spef"
        full.write_text(spef.detailed(items, module, net_set.prefix))
        pis = folder / f"{module}_pi.spef"
        pis.write_text(spef.reduced(items, module, net_set.prefix))

        ours, cells = liberty_files(root, build, specification)
        needed = {pin.cell for net in net_set.nets for pin in net.pins}
        borrowed = sorted(needed - cells)
        libraries = [ours]
        if borrowed:
            # Only the borrowed cells, since OpenSTA warns where two libraries describe one cell differently
            subset = folder / "kit_cells.lib"
            try:
                liberty.kit_subset(specification.kit.liberty_path(CORNER), borrowed, subset)
            except (liberty.LibertyError, kits.KitError) as error:
                raise StudyError(str(error)) from None
            libraries.append(subset)
        detailed = opensta.check_detailed(
            items, opensta.read(items, libraries, verilog, module, full, net_set.prefix), net_set.prefix)
        reduced = opensta.check_reduced(
            items, opensta.read(items, libraries, verilog, module, pis, net_set.prefix), net_set.prefix)
        outcomes[net_set.name] = Outcome(items, detailed, reduced, borrowed)
    return outcomes


# MISSES

def misses(outcomes):
    """Keys and figures of every net that misses a bound, as signoff/pending rows name them."""
    found = {}
    for name, outcome in outcomes.items():
        for item in outcome.items:
            delay, slew, delay_ref, slew_ref = compare.errors(item, "prima")
            for kind, errors, references in (("delay", delay, delay_ref), ("slew", slew, slew_ref)):
                index, share = compare.worst(errors, references)
                if share > 1.0:
                    ramp = compare.DURATIONS[index[0]] * 1e12
                    load = item.net.loads[index[1]].name
                    found[f"prima:{item.net.name}"] = (
                        f"PRIMA {kind} at {load} off by {errors[index] * 1e12:.3f} ps "
                        f"({100 * errors[index] / references[index]:.2f}%) on the {ramp:g} ps ramp")
        for net_name, wire, delay in outcome.detailed:
            if wire > opensta.AGREEMENT or delay > opensta.AGREEMENT:
                found[f"opensta:{net_name}"] = f"OpenSTA differs by {100 * wire:.2f}% in wire capacitance and {100 * delay:.2f}% in Elmore delay"
        for net_name, pi, delay in outcome.reduced:
            if pi > opensta.READ_BACK or delay > opensta.READ_BACK:
                found[f"rnet:{net_name}"] = f"*R_NET read back off by {pi:.2e} in the pi and {delay:.2e} in Elmore"
    return found


def listed(pending_text):
    return {match.group(1) for line in pending_text.splitlines() if (match := PENDING.match(line))}


def judge(found, pending_text):
    """Unlisted misses and listed rows that no longer miss, as messages; empty when all is listed."""
    rows = {key for key in listed(pending_text) if key.split(":")[0] in {"prima", "opensta", "rnet"}}
    problems = [f"ciwave:nets:{key} misses and is not in signoff/pending: {found[key]}" for key in sorted(set(found) - rows)]
    problems += [f"ciwave:nets:{key} is in signoff/pending but meets its bound" for key in sorted(rows - set(found))]
    return problems


# REPORT

def picoseconds(error, reference):
    return f"{error * 1e12:+.3f} ({100 * error / reference:+.2f}%)"


def worst_cell(item, kind, which):
    delay, slew, delay_ref, slew_ref = compare.errors(item, kind)
    errors, references = (delay, delay_ref) if which == "delay" else (slew, slew_ref)
    index, _ = compare.worst(errors, references)
    return picoseconds(errors[index], references[index])


def revision(root):
    run = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if run.returncode != 0:
        return "outside a git checkout"
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return f"commit {run.stdout.strip()}" + (" with local changes" if dirty else "")


def report(outcomes, command, seconds, where):
    lines = [
        "# Nets",
        "",
        f"Written by `{command}` (ciwave/nets/study.py) at {where}, in {seconds:.0f} s on "
        f"{len(os.sched_getaffinity(0))} cores. Each net is reduced to the pi of "
        "O'Brien and Savarino with Elmore loads and to a PRIMA model of order q. Both are driven by ideal "
        "ramps of 20 and 200 ps from 0 to VDD at tt in ciwave's engine and compared with the full RC in ngspice. "
        "The full RC is also driven in the engine, which shows the share of the error that is the engine's "
        "rather than the reduction's. Errors are model minus ngspice at the load and ramp that use most of "
        "the bound, 1% or 0.4 ps.",
        "",
        "| Set | Net | Loads | Nodes | R (ohm) | C (fF) | Elmore (ps) | q | Pi moments | PRIMA moments "
        "| PRIMA delay (ps) | PRIMA slew (ps) | Pi delay (ps) | Pi slew (ps) | Full RC delay (ps) | Full RC slew (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, outcome in outcomes.items():
        for item in outcome.items:
            net = item.net
            lines.append(
                f"| {name} | {net.name} | {len(net.loads)} | {len(net.nodes)} | {net.total_resistance:.1f} "
                f"| {net.total_capacitance * 1e15:.2f} | {item.full.elmore.max() * 1e12:.3f} | {item.prima.order} "
                f"| {item.pi_moment_error:.1e} | {item.prima_moment_error:.1e} "
                f"| {worst_cell(item, 'prima', 'delay')} | {worst_cell(item, 'prima', 'slew')} "
                f"| {worst_cell(item, 'pi', 'delay')} | {worst_cell(item, 'pi', 'slew')} "
                f"| {worst_cell(item, 'full', 'delay')} | {worst_cell(item, 'full', 'slew')} |"
            )
    lines += [
        "",
        "## OpenSTA reads",
        "",
        "OpenSTA reads each set's Verilog, Liberty and SPEF with no warning. Against the full RC (*D_NET) it "
        "reports the wire capacitance and the Elmore delay with the Liberty's pin loads, which we compare "
        "with our own Elmore delay of the same loaded net. From *R_NET it reads back the pi and the Elmore delays we wrote.",
        "",
        "| Set | Nets | Cells linked from the kit's Liberty | Wire C, worst (%) | Elmore, worst (%) | *R_NET read-back, worst |",
        "|---|---|---|---|---|---|",
    ]
    for name, outcome in outcomes.items():
        wire = max(row[1] for row in outcome.detailed)
        elmore = max(row[2] for row in outcome.detailed)
        back = max(max(row[1], row[2]) for row in outcome.reduced)
        borrowed = ", ".join(cell.split("__")[-1] for cell in outcome.kit_cells) or "none"
        lines.append(f"| {name} | {len(outcome.items)} | {borrowed} | {100 * wire:.3f} | {100 * elmore:.3f} | {back:.1e} |")
    lines.append("")
    return "\n".join(lines)
