import os
import re
from dataclasses import replace

import numpy as np

from . import figures, waveforms

PENDING = re.compile(r"^ciwave:proof:(\S+)\s")


# ARCS

def arc_key(record):
    edge = record.case.edge
    return f"{record.case.library}:{edge.cell.split('__')[-1]}/{edge.pin}"


def worst_by_arc(records):
    """{arc key: the record whose comparison uses most of its allowance}, over every case of the arc."""
    groups = {}
    for record in records:
        groups.setdefault(arc_key(record), []).append(record)
    return {key: found[figures.worst([r.comparison for r in found])] for key, found in sorted(groups.items())}


def misses(records):
    """{arc key: the measured error} of every arc whose worst case misses the bound."""
    return {key: describe(record) for key, record in worst_by_arc(records).items() if record.comparison.share > 1.0}


def describe(record):
    comparison = record.comparison
    case = record.case
    if comparison.figure.startswith(("delay", "slew")):
        percent = 100.0 * comparison.error / comparison.reference if comparison.reference else np.inf
        size = f"{comparison.error * 1e12:+.2f} ps ({percent:+.1f}%) against {comparison.reference * 1e12:.2f} ps"
    elif comparison.figure.startswith("peak"):
        size = f"{100 * comparison.error:+.1f}% of the swing"
    else:
        size = "the output threshold crossed in one run only"
    return (f"{comparison.figure} off by {size}, {comparison.share:.2f} times the bound, "
            f"on {case.net.name} with the {case.waveform.kind} input "
            f"({'rising' if case.waveform.rising else 'falling'}, draw {case.waveform.number})")


def listed(pending_text):
    return {match.group(1) for line in pending_text.splitlines() if (match := PENDING.match(line))}


def judge(found, pending_text, proven):
    """Arcs that miss and are not listed, and listed arcs among those proven that pass, as messages; empty
    when all is listed."""
    rows = {key for key in listed(pending_text) if key in proven}
    problems = [f"ciwave:proof:{key} misses and is not in signoff/pending: {found[key]}"
                for key in sorted(set(found) - rows)]
    problems += [f"ciwave:proof:{key} is in signoff/pending but meets its bound" for key in sorted(rows - set(found))]
    return problems


# TEXT

def picoseconds(error, reference):
    percent = 100.0 * error / reference if reference else np.inf
    return f"{error * 1e12:+.2f} ({percent:+.1f}%)"


def worst_of(pairs):
    """The signed error, among (errors, references) pairs, that uses most of its allowance, as text."""
    best, text = -1.0, "not run"
    for errors, values in pairs:
        share = np.abs(errors) / figures.allowance(values)
        k = int(np.argmax(share))
        if share[k] > best:
            best, text = float(share[k]), picoseconds(errors[k], values[k])
    return text


def worst_signed(records, which):
    """The model's worst signed error of the kind which ('delay' or 'slew') over records, None for not run."""
    return worst_of((record.comparison.delay_errors if which == "delay" else record.comparison.slew_errors,
                     getattr(record.reference, which)) for record in records if record is not None)


def timer_errors(record, key, which):
    """OpenSTA's signed errors of one calculator and SPEF against the reference, per node."""
    timing = record.timer.get(key)
    if timing is None:
        return None
    return np.asarray(getattr(timing, which)) - getattr(record.reference, which)


def timer_worst(records, key, which):
    return worst_of((timer_errors(record, key, which), getattr(record.reference, which)) for record in records
                    if key in record.timer)


def figure_of(comparison):
    """The kind ('delay', 'slew', 'peak' or 'early') and node of a comparison's deciding figure."""
    words = comparison.figure.split()
    return words[0], int(words[-1])


def split_error(record, name):
    """The error of one split run at the worst case's deciding figure, as text."""
    kind, node = figure_of(record.comparison)
    found = record.model if name == "model" else record.linear if name == "linear" else record.split.get(name)
    if found is None:
        return "not run"
    if kind in ("delay", "slew"):
        error = getattr(found, kind)[node] - getattr(record.reference, kind)[node]
        return picoseconds(error, getattr(record.reference, kind)[node])
    if kind == "peak":
        return f"{100 * (found.peak[node] - record.reference.peak[node]):+.1f}% of the swing"
    return "crosses" if found.early[node] else "does not cross"


SPLIT = (("model", "model, PRIMA and receivers"), ("engine_full", "model, full RC and receivers"),
         ("linear", "model, PRIMA and pin capacitances"), ("spice_prima", "transistors, PRIMA subcircuit"),
         ("spice_pi", "transistors, pi and Elmore poles"), ("converged", "reference at reltol 1e-5, 8000 steps"))


def text(records_by_library, command, where, seconds, seed, draws, histograms, timings):
    lines = [
        "# Proof",
        "",
        f"Written by `{command}` (ciwave/proof/study.py) at {where}, in {seconds:.0f} s on "
        f"{len(os.sched_getaffinity(0))} cores, with seed {seed} and {draws} draw(s) of each waveform kind in "
        "each direction.",
        "",
        "Each case drives a net from one arc of a cell in our tt Liberty, with the side state and input edge that "
        "each of the arc's tables holds. The reference is ngspice on the extracted netlists of the driver and of "
        "every receiver with the net's full RC and the whole `.lib` section. The model is our engine with the "
        "arc's current-source model driving the PRIMA model of the net, every load a port, and each receiver "
        "solved from its own tables with the same output load. A case passes when every delay and slew at the "
        "driver and at every load is within 5% of the reference or 2 ps, and any glitch before the final edge "
        "peaks within 5% of the swing of the reference's and crosses the output threshold in both runs or in "
        "neither. The worst case of an arc decides. Errors are model minus reference, in ps and percent, "
        "at the figure that uses most of that bound.",
        "",
        "| Library | Cases | Arcs that pass |",
        "|---|---|---|",
    ]
    for library, records in records_by_library.items():
        arcs = worst_by_arc(records)
        passing = sum(1 for record in arcs.values() if record.comparison.share <= 1.0)
        lines.append(f"| {library} | {len(records)} | {passing} of {len(arcs)} |")
    lines += ["", "Each step runs for both libraries on one pool of workers.", "",
              "| Step | Seconds |", "|---|---|"]
    lines += [f"| {step} | {timings[step]:.0f} |" if step in timings else f"| {step} | not run |" for step in STEPS]
    lines.append("")

    for library, records in records_by_library.items():
        lines += [f"## {library}", "", f"Histogram: {histograms.get(library, 'not drawn')}.", "", "### Arcs", "",
                  "| Arc | Cases | Worst share | Worst case | Passes |", "|---|---|---|---|---|"]
        for key, record in worst_by_arc(records).items():
            count = sum(1 for r in records if arc_key(r) == key)
            lines.append(f"| {key.split(':', 1)[1]} | {count} | {record.comparison.share:.2f} | {describe(record)} "
                         f"| {'yes' if record.comparison.share <= 1.0 else 'no'} |")

        nets = list(dict.fromkeys(r.case.net.name for r in records))
        lines += ["", "### Worst error by waveform kind and net", "",
                  "| Kind | Net | Cases | Delay | Slew | Delay, receivers as pin capacitances |",
                  "|---|---|---|---|---|---|"]
        for kind in waveforms.KINDS:
            for net in nets:
                chosen = [r for r in records if r.case.waveform.kind == kind and r.case.net.name == net]
                if chosen:
                    linear = [shadow(r, "linear") for r in chosen]
                    lines.append(f"| {kind} | {net} | {len(chosen)} | {worst_signed(chosen, 'delay')} "
                                 f"| {worst_signed(chosen, 'slew')} | {worst_signed(linear, 'delay')} |")

        timers = sorted({key for record in records for key in record.timer}, key=lambda k: (k[1], k[0]))
        lines += ["", "### OpenSTA beside, worst delay and slew error by waveform kind", "",
                  "OpenSTA is given each input's slew at the library's thresholds as its input transition. It times "
                  "an *R_NET pi for rising outputs only, so falling outputs have no *R_NET figures.", "",
                  "| Calculator | SPEF | " + " | ".join(waveforms.KINDS) + " |",
                  "|---|---|" + "---|" * len(waveforms.KINDS)]
        for key in timers:
            cells = []
            for kind in waveforms.KINDS:
                chosen = [r for r in records if r.case.waveform.kind == kind]
                cells.append(f"{timer_worst(chosen, key, 'delay')}; {timer_worst(chosen, key, 'slew')}")
            lines.append(f"| {key[1]} | {key[0]} | " + " | ".join(cells) + " |")
        lines += ["", "Each cell gives the delay error, then the slew error.", ""]

        split = [r for r in worst_by_arc(records).values() if r.split]
        if split:
            lines += ["### Split of each arc's worst case", "",
                      "The worst figure of each arc's worst case, from each run against the reference. The engine's "
                      "runs split the error into the reduction (full RC against PRIMA) and the receivers (pin "
                      "capacitances against receivers). The transistor runs put the pi and PRIMA in place of the "
                      "full RC. The converged run is the reference's own error.", "",
                      "| Arc | Figure | " + " | ".join(label for _, label in SPLIT) + " |",
                      "|---|---|" + "---|" * len(SPLIT)]
            for record in split:
                lines.append(f"| {arc_key(record).split(':', 1)[1]} | {record.comparison.figure} on "
                             f"{record.case.net.name}, {record.case.waveform.kind} | "
                             + " | ".join(split_error(record, name) for name, _ in SPLIT) + " |")
            lines.append("")

        widest = max(records, key=lambda r: r.excursion)
        if widest.excursion > 0.0:
            lines += [f"Widest excursion of a table read past its grid: {widest.excursion * 1e3:.1f} mV, "
                      f"{widest.excursion_at}, in {widest.case.label}.", ""]
        else:
            lines += ["No solved node read a table past its grid.", ""]
    return "\n".join(lines)


STEPS = ("waveforms", "reference", "model", "OpenSTA", "split")


def shadow(record, name):
    """The record judged on one of its side runs in place of the model, or None where that run was not made."""
    run = getattr(record, name)
    if run is None:
        return None
    return replace(record, comparison=figures.compare(run, record.reference))


# HISTOGRAMS

# ccs_ceff and prima fall back to dmp_ceff_elmore on a Liberty with no CCS tables, so
# they are left off the histograms, whose series would lie on top of its own
DRAWN = (("D_NET", "lumped_cap"), ("D_NET", "dmp_ceff_elmore"), ("D_NET", "dmp_ceff_two_pole"), ("D_NET", "arnoldi"),
         ("R_NET", "dmp_ceff_elmore"))


# Errors past this many percent, as of delays near zero, are drawn at the edge
LIMIT = 50.0


def histogram(records, path, library):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    kinds = [kind for kind in waveforms.KINDS if any(r.case.waveform.kind == kind for r in records)]
    figure, axes = pyplot.subplots(len(kinds), 2, figsize=(10, 2.2 * len(kinds)), squeeze=False)
    for row, kind in enumerate(kinds):
        chosen = [r for r in records if r.case.waveform.kind == kind]
        for column, which in enumerate(("delay", "slew")):
            axis = axes[row, column]
            series = [np.concatenate([percent(r, which) for r in chosen])]
            labels = ["ours"]
            for key in DRAWN:
                found = [timer_percent(r, key, which) for r in chosen if key in r.timer]
                if found:
                    series.append(np.concatenate(found))
                    labels.append(f"OpenSTA {key[1]}, {key[0]}")
            everything = np.concatenate(series)
            everything = everything[np.isfinite(everything)]
            low = max(min(everything.min(), -6.0), -LIMIT)
            high = min(max(everything.max(), 6.0), LIMIT)
            series = [np.clip(values[np.isfinite(values)], low, high) for values in series]
            axis.hist(series, bins=np.linspace(low, high, 49), label=labels, histtype="step")
            axis.axvspan(-5.0, 5.0, color="0.92")
            axis.set_title(f"{kind}, {which}", fontsize=8)
            axis.tick_params(labelsize=7)
            if row == len(kinds) - 1:
                axis.set_xlabel("error against ngspice with the full RC (%)", fontsize=8)
    axes[0, 0].legend(fontsize=6)
    figure.suptitle(f"{library}: signed errors of every figure of every case", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def percent(record, which):
    errors = record.comparison.delay_errors if which == "delay" else record.comparison.slew_errors
    return 100.0 * errors / np.abs(getattr(record.reference, which))


def timer_percent(record, key, which):
    return 100.0 * timer_errors(record, key, which) / np.abs(getattr(record.reference, which))
