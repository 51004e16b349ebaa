import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np

from ..liberty import LibertyError, unit_scale
from ..nets.opensta import ALARM, tcl_list
from ..nets.spef import verilog_name

# The names that `sta::delay_calc_names` lists in OpenSTA 3.1.0, each then run by `run` on every cell of
# both our libraries at tt driving three receivers, through a D_NET and an R_NET, with no warning or error.
# With no CCS tables in our Liberty, ccs_ceff and prima fall back to dmp_ceff_elmore and give its figures.
CALCULATORS = ("arnoldi", "ccs_ceff", "dmp_ceff_elmore", "dmp_ceff_two_pole", "lumped_cap", "prima")
EXCLUDED = {
    "unit": "gives every arc one time unit of delay and zero slew, whatever the Liberty and the input transition",
}
TIMEOUT = 600.0
FIGURE = re.compile(r"^figure (\d+) (\S+) (\d+)((?: (?:-?\d+\.\d+|-?INF)){4})$")
PI = re.compile(r"^pi (\d+) (\S+) (rise|fall) (0|3)$")
UNITS = re.compile(r"^units time (\S+)$")
ANNOTATION = re.compile(
    r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)Found (\d+) partially unannotated drivers\.\n(.*)", re.DOTALL)
READ_BACK = 1e-6
BEGIN, END = "annotation begin", "annotation end"


class TimerError(Exception):
    pass


@dataclass
class Bench:
    """One driver cell on one net, as OpenSTA sees it."""

    module: str
    driver: str
    driver_cell: str
    input_pin: str
    output_pin: str
    ties: dict
    net: str
    receivers: list


@dataclass
class Timing:
    """Arrival from the input port at 0 and slew, in seconds, at the driver output and then each receiver pin."""

    delay: np.ndarray
    slew: np.ndarray
    output_rising: bool


def _constant(level, where):
    if level not in (0, 1):
        raise ValueError(f"{where}: tie level {level!r} is not 0 or 1")
    return f"1'b{level}"


def verilog(bench):
    """Structural Verilog of the bench with every tie a constant and each receiver output on its own net."""
    outputs = [f"{instance}_{output}" for instance, _, _, _, output in bench.receivers]
    wires = [bench.net] + outputs
    if len(set(wires + ["in"])) != len(wires) + 1:
        raise ValueError(f"bench {bench.module}: two nets share a name among {wires} and the port in")

    connections = [f".{bench.input_pin}(in)", f".{bench.output_pin}({verilog_name(bench.net)})"]
    connections += [f".{pin}({_constant(level, f'{bench.driver}/{pin}')})" for pin, level in bench.ties.items()]
    lines = [f"module {bench.module} (in);", "  input in;"]
    lines += [f"  wire {verilog_name(wire)};" for wire in wires]
    lines.append(f"  {bench.driver_cell} {verilog_name(bench.driver)} ({', '.join(connections)});")
    for (instance, cell, pin, ties, output), wire in zip(bench.receivers, outputs):
        connections = [f".{pin}({verilog_name(bench.net)})", f".{output}({verilog_name(wire)})"]
        connections += [f".{other}({_constant(level, f'{instance}/{other}')})" for other, level in ties.items()]
        lines.append(f"  {cell} {verilog_name(instance)} ({', '.join(connections)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def offered():
    """The delay calculators that the installed OpenSTA accepts."""
    if shutil.which("sta") is None:
        raise TimerError("sta (OpenSTA) is not on PATH")
    with tempfile.TemporaryDirectory(prefix="ciwave-timer-") as folder:
        script = Path(folder) / "names.tcl"
        script.write_text('puts "names [sta::delay_calc_names]"\n')
        finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                  text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    lines = (finished.stdout + finished.stderr).splitlines()
    if finished.returncode != 0 or len(lines) != 1 or not lines[0].startswith("names "):
        raise TimerError(f"OpenSTA did not list its delay calculators: exit {finished.returncode}, output {lines}")
    return lines[0].split()[1:]


def run(liberty, verilog_path, bench, spef_path, requests, calculators=None):
    """OpenSTA's delay and slew for each (input_rising, transition) request, as {calculator: Timing}."""
    calculators = list(CALCULATORS if calculators is None else calculators)
    if not requests or not calculators:
        raise TimerError(f"bench {bench.module}: nothing to time, {len(requests)} requests and "
                         f"{len(calculators)} calculators")
    if shutil.which("sta") is None:
        raise TimerError("sta (OpenSTA) is not on PATH")
    liberty_files = [liberty] if isinstance(liberty, (str, Path)) else list(liberty)
    liberty_files = [Path(path).resolve() for path in liberty_files]
    verilog_path, spef_path = Path(verilog_path).resolve(), Path(spef_path).resolve()
    case = f"bench {bench.module} with {spef_path}"

    pins = [f"{bench.driver}/{bench.input_pin}", f"{bench.driver}/{bench.output_pin}"]
    pins += [f"{instance}/{pin}" for instance, _, pin, _, _ in bench.receivers]
    entries = [f"{'rise' if rising else 'fall'} {transition / 1e-12!r}" for rising, transition in requests]
    settings = (
        f"set liberty_files {tcl_list(str(path) for path in liberty_files)}\n"
        f"set verilog {{{verilog_path}}}\n"
        f"set module {bench.module}\n"
        f"set spef {{{spef_path}}}\n"
        f"set pins {tcl_list(pins)}\n"
        f"set requests {tcl_list(entries)}\n"
        f"set calculators {tcl_list(calculators)}\n"
    )
    folder = Path(tempfile.mkdtemp(prefix="ciwave-timer-"))
    script = folder / "proof_timing.tcl"
    script.write_text(settings + resources.files("ciwave").joinpath("tcl", "proof_timing.tcl").read_text())
    log = folder / "sta.txt"
    try:
        finished = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                  capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimerError(f"{case}: OpenSTA ran past {TIMEOUT:.0f} s; folder {folder}") from None
    output = finished.stdout + finished.stderr
    log.write_text(output)
    problems = [f"OpenSTA exited with {finished.returncode}"] if finished.returncode != 0 else []
    problems += [match.group(0).strip() for match in ALARM.finditer(output)][:5]
    try:
        if problems:
            # The annotation report comes first, and a SPEF that it faults can crash a calculator
            lines = _section(output)
            cause = _annotation_fault(lines, pins[1]) if lines is not None else None
            raise TimerError("; ".join(problems + ([cause] if cause else [])))
        timings = parse(output, requests, calculators, pins)
    except TimerError as error:
        raise TimerError(f"{case}: {error}; log {log}") from None
    shutil.rmtree(folder, ignore_errors=True)
    return timings


def _number(text):
    return float(text.replace("INF", "inf"))


def parse(output, requests, calculators, pins):
    """Timings from the script's lines; each figure must come once and nothing else may be printed."""
    lines = _section(output)
    if lines is None:
        raise TimerError("no complete annotation report")
    fault = _annotation_fault(lines, pins[1])
    if fault:
        raise TimerError(fault)

    scale = None
    figures = {}
    reduced = {}
    inside = False
    for number, line in enumerate(output.splitlines(), 1):
        if line in (BEGIN, END):
            inside = line == BEGIN
            continue
        if inside or not line.strip():
            continue
        if match := UNITS.match(line):
            try:
                scale = unit_scale(f"1{match.group(1)}", "s")
            except LibertyError as error:
                raise TimerError(f"line {number}: {error}") from None
            continue
        if match := PI.match(line):
            key = (int(match.group(1)), match.group(2), match.group(3) == "rise")
            if key in reduced:
                raise TimerError(f"line {number}: pi {key} given twice")
            reduced[key] = match.group(4) == "3"
            continue
        match = FIGURE.match(line)
        if not match:
            raise TimerError(f"line {number}: cannot read {line!r}")
        if scale is None:
            raise TimerError(f"line {number}: no time unit before the first figure")
        key = (int(match.group(1)), match.group(2), int(match.group(3)))
        if key in figures:
            raise TimerError(f"line {number}: figure {key} given twice")
        rise_arrival, rise_slew, fall_arrival, fall_slew = (_number(word) * scale for word in match.group(4).split())
        figures[key] = {True: (rise_arrival, rise_slew), False: (fall_arrival, fall_slew)}

    timings = []
    for index, (input_rising, transition) in enumerate(requests):
        timings.append({})
        for calculator in calculators:
            where = f"request {index} ({'rise' if input_rising else 'fall'} {transition:.4g} s), {calculator}"
            rows = []
            for position, pin in enumerate(pins):
                if (index, calculator, position) not in figures:
                    raise TimerError(f"{where}: no figure for {pin}")
                rows.append(figures[(index, calculator, position)])
            pis = {}
            for rising in (True, False):
                if (index, calculator, rising) not in reduced:
                    raise TimerError(f"{where}: no pi line for the {'rise' if rising else 'fall'}")
                pis[rising] = reduced[(index, calculator, rising)]
            timings[index][calculator] = _timing(rows, pis, input_rising, transition, where)
    expected = len(requests) * len(calculators)
    if len(figures) != expected * len(pins) or len(reduced) != 2 * expected:
        raise TimerError(f"{len(figures)} figures and {len(reduced)} pi lines for {len(requests)} requests, "
                         f"{len(calculators)} calculators and {len(pins)} pins")
    return timings


def _section(output):
    """The lines of the annotation report, or None without both of its markers."""
    lines = output.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        return None
    return lines[lines.index(BEGIN) + 1 : lines.index(END)]


def _annotation_fault(lines, driver):
    """What keeps the SPEF from giving the driver's net with every load pin on it, or None."""
    match = ANNOTATION.fullmatch("\n".join(lines) + "\n")
    if not match:
        raise TimerError(f"cannot read the annotation report {lines}")
    unannotated = [line.strip() for line in match.group(2).splitlines()]
    if len(unannotated) != int(match.group(1)):
        raise TimerError(f"the annotation report counts {match.group(1)} unannotated drivers and lists {unannotated}")
    if driver in unannotated:
        return f"the SPEF gives no parasitics for the driver {driver}"
    if int(match.group(3)):
        partial = ", ".join(line.strip() for line in match.group(4).splitlines())
        return (f"the SPEF leaves load pins out of the parasitics of {partial}, "
                "whose pin capacitance OpenSTA would then leave out")
    return None


def _timing(rows, pis, input_rising, transition, where):
    # Driver input
    arrival, slew = rows[0][input_rising]
    if arrival != 0.0 or not math.isfinite(slew) or abs(slew - transition) > READ_BACK * transition:
        raise TimerError(f"{where}: the driver input has arrival {arrival:.6g} s and slew {slew:.6g} s, "
                         f"not 0 and {transition:.6g} s")
    if math.isfinite(rows[0][not input_rising][0]):
        raise TimerError(f"{where}: the driver input has an arrival on the other edge too")

    # Output edge
    finite = [edge for edge in (True, False) if math.isfinite(rows[1][edge][0])]
    if len(finite) != 1:
        raise TimerError(f"{where}: the driver output has arrivals on {len(finite)} edges, not one; "
                         "the ties block the arc or leave it binate")
    output_rising = finite[0]
    edge = "rise" if output_rising else "fall"

    # OpenSTA 3.1.0 files an R_NET's pi under the rise alone, and times the fall with no wire at all
    if pis[not output_rising] and not pis[output_rising]:
        raise TimerError(f"{where}: OpenSTA holds a pi at the driver for the other edge alone, so the {edge} "
                         "would be timed with no wire; an R_NET can be timed for rising outputs only")

    delay = np.array([row[output_rising][0] for row in rows[1:]])
    slew = np.array([row[output_rising][1] for row in rows[1:]])
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(slew))):
        raise TimerError(f"{where}: a receiver pin has no arrival or slew on the {edge}")
    return Timing(delay, slew, output_rising)
