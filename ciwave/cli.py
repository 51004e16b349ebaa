import argparse
import sys
from pathlib import Path

import time

from . import (bench, branches, build, check, decomposition, devices, engine, extract, kits, liberty, logic, measure, median,
               nldm, plain, probes, spice, stages)
from .nets import opensta, rc, study
from .proof import cases as proof_cases, figures as proof_figures, model as proof_model
from .proof import reference as proof_reference, report as proof_report, study as proof_study
from .proof import waveforms as proof_waveforms
from .tables import cores, junctions, resistors
from .tables.grids import TableError

ERRORS = (build.BuildError, kits.KitError, extract.ExtractError, spice.SpiceError, TableError,
          logic.LogicError, liberty.LibertyError, nldm.ArcError, study.StudyError, rc.NetError,
          opensta.ReadError, engine.EngineError, measure.MeasureError, check.CheckError, branches.BranchError,
          cores.CoreError, junctions.JunctionError, resistors.ResistorError, decomposition.DecompositionError,
          devices.CircuitError, bench.BenchError, median.MedianError, stages.StageError, plain.PlainError, probes.ProbeError,
          proof_cases.CaseError, proof_figures.FigureError, proof_model.ModelError, proof_reference.ReferenceError,
          proof_study.ProofError, proof_waveforms.WaveformError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ciwave", description="Current-source characterisation of standard cells")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("build", help="extract, tabulate and write Liberty")
    run.add_argument("--library", nargs="+", default=list(build.DEFAULT_LIBRARIES),
                     help="specifications under signoff/, by name (default: %(default)s)")
    run.add_argument("--corner", nargs="+", default=list(build.DEFAULT_CORNERS))
    run.add_argument("--cell", nargs="+", default=list(build.DEFAULT_CELLS),
                     help="cell names, short or full (default: %(default)s)")
    run.add_argument("--build", default="build", help="build folder under the project root")
    run.add_argument("--root", default=".", help="project root holding signoff/")
    run.add_argument("--report", help="also write the summary to this path, as for reports/three_corners.md")

    tables = commands.add_parser("tables", help="extract and tabulate only, for corners without Liberty yet")
    checked = commands.add_parser("check", help="quality checks of the built tables against ngspice")
    for parser_ in (tables, checked):
        parser_.add_argument("--library", nargs="+", default=list(build.DEFAULT_LIBRARIES))
        parser_.add_argument("--corner", nargs="+", default=list(build.DEFAULT_CORNERS))
        parser_.add_argument("--cell", nargs="+", default=list(build.DEFAULT_CELLS))
        parser_.add_argument("--build", default="build", help="build folder under the project root")
        parser_.add_argument("--root", default=".", help="project root holding signoff/")
    checked.add_argument("--report", help="also write the report to this path, as for reports/table_quality.md")

    nets = commands.add_parser("nets", help="extract, reduce and compare nets, write SPEF and read it with OpenSTA")
    nets.add_argument("--report", help="also write the report to this path, as for reports/nets.md")
    nets.add_argument("--build", default="build", help="build folder under the project root")
    nets.add_argument("--root", default=".", help="project root holding signoff/ and tests/cases/")

    speed = commands.add_parser("bench", help="engine seconds a case against ngspice's transient, on one core")
    speed.add_argument("--library", default="hd")
    speed.add_argument("--report", help="also write the report to this path, as for reports/engine_speed.md")
    speed.add_argument("--build", default="build", help="build folder under the project root")
    speed.add_argument("--root", default=".", help="project root holding signoff/")

    probed = commands.add_parser("probes", help="probes of the landed model on inv_2 and nand3_1 at tt")
    probed.add_argument("--report", help="also write the report to this path, as for reports/probes.md")
    probed.add_argument("--build", default="build", help="build folder under the project root")
    probed.add_argument("--root", default=".", help="project root holding signoff/")

    kit_median = commands.add_parser("median", help="kit median of each library and corner from signoff's report.json, "
                                     "beside the median of the kit's own netlists in ngspice")
    kit_median.add_argument("--library", nargs="+", default=list(build.DEFAULT_LIBRARIES))
    kit_median.add_argument("--plain", action="store_true",
                            help="the kit's own netlists alone, without signoff's report, as CI runs it")
    kit_median.add_argument("--report", help="also write the report to this path, as for reports/kit_median.md")
    kit_median.add_argument("--build", default="build", help="build folder under the project root")
    kit_median.add_argument("--root", default=".", help="project root holding signoff/")

    proof = commands.add_parser("proof", help="models with their reduced nets against the transistor netlists "
                                "with the full RC, the CI sample or the whole study")
    proof.add_argument("--library", nargs="+", default=list(build.DEFAULT_LIBRARIES))
    proof.add_argument("--whole", action="store_true", help="every net and three draws of each waveform kind")
    proof.add_argument("--draws", type=int, help="draws of each waveform kind in each direction, in place of the "
                       "sample's one or the whole study's three")
    proof.add_argument("--report", help="also write the report to this path and the histograms beside it, "
                       "as for reports/proof.md")
    proof.add_argument("--build", default="build", help="build folder under the project root")
    proof.add_argument("--root", default=".", help="project root holding signoff/ and tests/cases/")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "proof":
            return run_proof(arguments)
        if arguments.command == "bench":
            return run_bench(arguments)
        if arguments.command == "probes":
            return run_probes(arguments)
        if arguments.command == "median":
            return run_median(arguments)
        if arguments.command == "nets":
            return run_nets(arguments)
        if arguments.command == "check":
            return run_check(arguments)
        tables_only = arguments.command == "tables"
        rows, _ = build.run(Path(arguments.root), arguments.library, arguments.corner, arguments.cell,
                            arguments.build, liberty_views=not tables_only)
    except ERRORS as error:
        print(f"ciwave: {error}", file=sys.stderr)
        return 1
    summary = (Path(arguments.root) / arguments.build / ("tables.md" if tables_only else "summary.md")).read_text()
    print(summary)
    if getattr(arguments, "report", None):
        Path(arguments.report).write_text(
            f"# Build summary\n\nMade by `{command_line(arguments)}` at {study.revision(Path(arguments.root))}.\n\n"
            + summary)
    pending = Path(arguments.root) / "signoff" / "pending"
    if not pending.exists():
        print(f"ciwave: no {pending}", file=sys.stderr)
        return 1
    if not tables_only:
        for row in rows:
            for pin, reason in row["left_out"].items():
                print(f"left out {build.LEFT_OUT}{row['cell']}/{row['corner']}/{pin} ({row['library']}): {reason}")
        problems = build.left_out_problems(rows, pending.read_text())
        for problem in problems:
            print(f"ciwave: {problem}", file=sys.stderr)
        return 1 if problems else 0

    # A corner without Liberty leaves no cell out, so each table that misses must stand in signoff/pending
    misses = {(row["library"], row["corner"], row["cell"]): row["misses"] for row in rows if row["misses"]}
    for (library, corner, cell), lines in sorted(misses.items()):
        for line in lines:
            print(f"miss ciwave:tables:{check.pending_key(cell, corner)} ({library}): {line}")
    problems = check.judge(misses, pending.read_text(), "ciwave:tables:")
    for problem in problems:
        print(f"ciwave: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_line(arguments):
    """The command as given, for the line of a report that names the run."""
    words = [f"ciwave {arguments.command}"]
    for name in ("library", "corner", "cell"):
        if getattr(arguments, name, None):
            words.append(f"--{name} {' '.join(getattr(arguments, name))}")
    if getattr(arguments, "report", None):
        words.append(f"--report {arguments.report}")
    return " ".join(words)


def run_bench(arguments):
    root = Path(arguments.root)
    figures = bench.run(root, arguments.build, arguments.library)
    command = "ciwave bench" + (f" --report {arguments.report}" if arguments.report else "")
    text = bench.report(figures, command, study.revision(root))
    print(text)
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0


def run_probes(arguments):
    root = Path(arguments.root)
    command = "ciwave probes" + (f" --report {arguments.report}" if arguments.report else "")
    text = probes.run(root, arguments.build, command, study.revision(root))
    print(text)
    if arguments.report:
        Path(arguments.report).write_text(text)
    return 0


def run_check(arguments):
    root = Path(arguments.root)
    pending = root / "signoff" / "pending"
    if not pending.exists():
        print(f"ciwave: no {pending}", file=sys.stderr)
        return 1
    started = time.time()
    outcomes, failures = check.run(root, arguments.library, arguments.corner, arguments.cell, arguments.build)
    check.keep_out(root, arguments.build, failures)

    text = check.report(outcomes, command_line(arguments), time.time() - started, study.revision(root))
    (root / arguments.build / "check").mkdir(parents=True, exist_ok=True)
    (root / arguments.build / "check" / "report.md").write_text(text)
    if arguments.report:
        Path(arguments.report).write_text(text)
    print(text)

    for (library, corner, cell), lines in sorted(failures.items()):
        for line in lines:
            print(f"miss ciwave:check:{check.pending_key(cell, corner)} ({library}): {line}")
    problems = check.judge(failures, pending.read_text())
    for problem in problems:
        print(f"ciwave: {problem}", file=sys.stderr)
    return 1 if problems else 0


def run_nets(arguments):
    root = Path(arguments.root)
    started = time.time()
    sets = study.generated_sets(root, arguments.build) + [study.routed_set(root)]
    outcomes = study.study(root, arguments.build, sets)

    command = "ciwave nets" + (f" --report {arguments.report}" if arguments.report else "")
    text = study.report(outcomes, command, time.time() - started, study.revision(root))
    (root / arguments.build / "nets" / "report.md").write_text(text)
    if arguments.report:
        Path(arguments.report).write_text(text)
    print(text)

    pending = root / "signoff" / "pending"
    if not pending.exists():
        print(f"ciwave: no {pending}", file=sys.stderr)
        return 1
    found = study.misses(outcomes)
    for key, figure in sorted(found.items()):
        print(f"listed miss ciwave:nets:{key}: {figure}")
    problems = study.judge(found, pending.read_text())
    for problem in problems:
        print(f"ciwave: {problem}", file=sys.stderr)
    return 1 if problems else 0


def run_proof(arguments):
    root = Path(arguments.root)
    pending = root / "signoff" / "pending"
    if not pending.exists():
        print(f"ciwave: no {pending}", file=sys.stderr)
        return 1
    command = f"ciwave proof --library {' '.join(arguments.library)}" + (" --whole" if arguments.whole else "")
    if arguments.draws is not None:
        command += f" --draws {arguments.draws}"
    if arguments.report:
        command += f" --report {arguments.report}"
    started = time.time()
    outcome = proof_study.study(root, arguments.build, not arguments.whole, arguments.library,
                                draws=arguments.draws)
    seconds = time.time() - started

    folder = root / arguments.build / "proof"
    folder.mkdir(parents=True, exist_ok=True)
    targets = [(folder / "report.md", {name: folder / f"proof_{name}.png" for name in outcome.records})]
    if arguments.report:
        report = Path(arguments.report)
        targets.append((report, {name: report.parent / f"proof_{name}.png" for name in outcome.records}))
    for path, pictures in targets:
        for name, picture in pictures.items():
            proof_report.histogram(outcome.records[name], picture, name)
        shown = {name: picture.name for name, picture in pictures.items()}
        text = proof_report.text(outcome.records, command, study.revision(root), seconds, outcome.seed,
                                 outcome.draws, shown, outcome.timings)
        path.write_text(text)
    print(text)

    found = {key: figure for records in outcome.records.values()
             for key, figure in proof_report.misses(records).items()}

    # The whole study reports its misses; the CI sample is the gate that takes arcs out of the Liberty
    if arguments.whole:
        for key, figure in sorted(found.items()):
            print(f"study miss ciwave:proof:study:{key}: {figure}")
        return 0
    for key, figure in sorted(found.items()):
        print(f"miss ciwave:proof:{key}: {figure}")
    proof_study.keep_out(root, arguments.build, found)
    proven = {key for records in outcome.records.values() for key in proof_report.worst_by_arc(records)}
    problems = proof_report.judge(found, pending.read_text(), proven)
    for problem in problems:
        print(f"ciwave: {problem}", file=sys.stderr)
    return 1 if problems else 0


def run_median(arguments):
    root = Path(arguments.root)
    command = f"ciwave median --library {' '.join(arguments.library)}"
    if arguments.plain:
        command += " --plain"
    if arguments.report:
        command += f" --report {arguments.report}"

    # Signoff's report is read before the ngspice runs, so that a missing one fails at once
    figures = None if arguments.plain else median.run(root, arguments.library, arguments.build)
    samples = plain.run(root, arguments.library)
    if figures is None:
        text = median.plain_report(samples, command, study.revision(root))
    else:
        text = median.report(figures, samples, command, study.revision(root))
    if arguments.report:
        Path(arguments.report).write_text(text)
    print(text)
    return 0
