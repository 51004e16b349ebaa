import itertools
import re
from pathlib import Path

from . import kits, spice

RAIL_MARGIN = 0.1

# A resistor from the output to mid-rail. It moves a driven output by under a
# millivolt and pulls one held only by leakage to mid-rail, where read_truth_table
# refuses it. Without it such an output settles at a rail and reads as a wrong bit.
PROBE_OHMS = 1e7


class LogicError(Exception):
    pass


def truth_table_job(netlist, corner, inputs, output, label):
    sources = []
    for pin in netlist.ports:
        if pin in ("VPWR", "VPB"):
            sources.append(f"v_{pin.lower()} {pin} 0 {corner.vdd:.9g}")
        elif pin in ("VGND", "VNB"):
            sources.append(f"v_{pin.lower()} {pin} 0 0")
        elif pin in inputs:
            sources.append(f"v_{pin.lower()} {pin} 0 0")
        elif pin != output:
            raise LogicError(f"{label}: pin {pin} is neither an input, the output nor a supply")
    sources.append(f"v_probe probe 0 {corner.vdd / 2:.9g}")
    sources.append(f"r_probe {output} probe {PROBE_OHMS:g}")
    lines = []
    for index, vector in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        for pin, bit in zip(inputs, vector):
            lines.append(f"alter v_{pin.lower()} dc = {bit * corner.vdd:.9g}")
        lines.append("op")
        lines.append(f"let out[{index}] = v({output.lower()})")
        lines.append("destroy all")
    deck = spice.template("truth_table.sp").substitute(
        title=f"truth table {label}",
        models=kits.fet_models(corner.process),
        temp=f"{corner.temp:g}",
        cell=netlist.text(),
        name=netlist.name,
        ports=" ".join(netlist.ports),
        sources="\n".join(sources),
        vector_count=2 ** len(inputs),
        vectors="\n".join(lines),
    )
    return spice.Job(label, deck, ("truth.raw",))


def read_truth_table(result, inputs, vdd, label):
    levels = result.arrays["truth.raw"]["out"]
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    if levels.size != len(vectors):
        raise LogicError(f"{label}: {levels.size} operating points for {len(vectors)} vectors")
    table = {}
    for vector, level in zip(vectors, levels):
        if level > (1 - RAIL_MARGIN) * vdd:
            table[vector] = 1
        elif level < RAIL_MARGIN * vdd:
            table[vector] = 0
        else:
            raise LogicError(f"{label}: output settles at {level:.3f} V for inputs "
                             f"{dict(zip(inputs, vector))}, not within 10% of a rail")
    return table


def truth_table(netlist, corner, inputs, output, label, executor=None):
    """Output bit for every input vector, from ngspice operating points of the transistor netlist."""
    job = truth_table_job(netlist, corner, inputs, output, label)
    return read_truth_table(spice.run_all([job], executor)[0], inputs, corner.vdd, label)


# VERILOG MODELS

GATES = {
    "and": lambda bits: int(all(bits)),
    "nand": lambda bits: int(not all(bits)),
    "or": lambda bits: int(any(bits)),
    "nor": lambda bits: int(not any(bits)),
    "xor": lambda bits: sum(bits) % 2,
    "xnor": lambda bits: 1 - sum(bits) % 2,
    "buf": lambda bits: bits[0],
    "not": lambda bits: 1 - bits[0],
}
IGNORED = ("`timescale", "`default_nettype", "`celldefine", "`endcelldefine")
HEADER = re.compile(r"^module\s+(\w+)\s*\(([\w\s,]*)\)$")
DECLARATION = re.compile(r"^(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)$")
INSTANCE = re.compile(r"^([\w$]+)\s+(?:[\w$]+\s*)?\(\s*(\w+(?:\s*,\s*\w+)*)\s*\)$")


def functional_model(path, module):
    """Statements of the kit's functional model of module without power pins, as (line, text) pairs.

    The kit file holds four models of each cell under `ifdef USE_POWER_PINS and
    `ifdef FUNCTIONAL. We keep the text that is active with FUNCTIONAL defined alone.
    """
    path = Path(path)
    if not path.exists():
        raise LogicError(f"{module}: no Verilog file at {path}")
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), path.read_text(), flags=re.S)
    defines, branches, active = {"FUNCTIONAL"}, [], True
    models, body = [], None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        words = line.split()
        if not words or words[0] in IGNORED:
            continue
        if words[0] in ("`ifdef", "`ifndef", "`define") and len(words) != 2 \
                or words[0] in ("`else", "`endif") and not branches \
                or line.startswith("`") and words[0] not in ("`ifdef", "`ifndef", "`define", "`else", "`endif"):
            raise LogicError(f"{module}: line {number} of {path} not understood: {line}")
        if words[0] in ("`ifdef", "`ifndef"):
            taken = (words[1] in defines) == (words[0] == "`ifdef")
            branches.append((active, taken))
            active = active and taken
        elif words[0] == "`else":
            enclosing, taken = branches[-1]
            active = enclosing and not taken
        elif words[0] == "`endif":
            active = branches.pop()[0]
        elif not active:
            continue
        elif words[0] == "`define":
            defines.add(words[1])
        elif body is not None:
            if line == "endmodule":
                models.append(body)
                body = None
            else:
                body.append((number, line))
        elif re.match(rf"module\s+{re.escape(module)}\b", line):
            body = [(number, line)]
    if branches or body is not None:
        raise LogicError(f"{module}: {path} ends inside an `ifdef or a module")
    if len(models) != 1:
        raise LogicError(f"{module}: {len(models)} functional models without power pins in {path}")

    statements, start, words = [], None, []
    for number, line in models[0]:
        parts = line.split(";")
        for position, part in enumerate(parts):
            if part.strip():
                start = start or number
                words.append(part.strip())
            if position < len(parts) - 1:
                statements.append((start, " ".join(words)))
                start, words = None, []
    if words:
        raise LogicError(f"{module}: line {start} of {path} has no semicolon: {' '.join(words)}")
    return statements


def verilog_truth_table(path, module, inputs, output):
    """Output bit for every input vector from the kit's Verilog functional model, in read_truth_table's form."""
    ports, directions, gates = [], {}, []
    for number, statement in functional_model(path, module):
        where = f"{module}: line {number} of {path}"
        if match := HEADER.match(statement):
            ports = re.findall(r"\w+", match.group(2))
        elif match := DECLARATION.match(statement):
            directions.update(dict.fromkeys(re.findall(r"\w+", match.group(2)), match.group(1)))
        elif match := INSTANCE.match(statement):
            kind, nets = match.group(1), re.findall(r"\w+", match.group(2))
            if kind not in GATES:
                raise LogicError(f"{where}: primitive {kind} not understood: {statement}")
            if (len(nets) != 2) if kind in ("buf", "not") else (len(nets) < 3):
                raise LogicError(f"{where}: {kind} with {len(nets)} terminals: {statement}")
            gates.append((number, kind, nets[0], nets[1:]))
        else:
            raise LogicError(f"{where}: not understood: {statement}")

    # PINS
    declared = sorted(p for p in ports if directions.get(p) == "input")
    if sorted(ports) != sorted(declared + [output]) or directions.get(output) != "output" \
            or declared != sorted(inputs):
        raise LogicError(f"{module}: Verilog ports {ports} are not inputs {sorted(inputs)} and output {output}")

    # GATE ORDER
    known, ordered = set(inputs), []
    for number, kind, driven, nets in gates:
        if directions.get(driven) not in ("wire", "output"):
            raise LogicError(f"{module}: line {number} of {path} drives {driven}, neither a wire nor the output")
    while len(ordered) < len(gates):
        ready = [gate for gate in gates if gate not in ordered and set(gate[3]) <= known]
        if not ready:
            number, _, _, nets = next(gate for gate in gates if gate not in ordered)
            raise LogicError(f"{module}: line {number} of {path} reads {sorted(set(nets) - known)}, "
                             "which no gate drives first")
        for gate in ready:
            if gate[2] in known:
                raise LogicError(f"{module}: line {gate[0]} of {path} drives {gate[2]} a second time")
            known.add(gate[2])
        ordered += ready
    if output not in known:
        raise LogicError(f"{module}: no gate drives {output}")

    table = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, vector))
        for _, kind, driven, nets in ordered:
            levels[driven] = GATES[kind]([levels[net] for net in nets])
        table[vector] = levels[output]
    return table


def order(term):
    return [2 if x is None else x for x in term]


def prime_implicants(minterms, width):
    terms = {tuple(m) for m in minterms}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for a, b in itertools.combinations(sorted(terms, key=order), 2):
            differ = [i for i in range(width) if a[i] != b[i]]
            if len(differ) == 1 and None not in (a[differ[0]], b[differ[0]]):
                term = list(a)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((a, b))
        primes |= terms - used
        terms = merged
    return primes


def covers(term, minterm):
    return all(t is None or t == m for t, m in zip(term, minterm))


def minimise(inputs, table):
    """Liberty function text of a truth table as a minimal sum of products."""
    minterms = [v for v, bit in table.items() if bit]
    if not minterms:
        return "0"
    if len(minterms) == len(table):
        return "1"
    primes = sorted(prime_implicants(minterms, len(inputs)), key=order)
    chosen = None
    for size in range(1, len(primes) + 1):
        covering = [combination for combination in itertools.combinations(primes, size)
                    if all(any(covers(t, m) for t in combination) for m in minterms)]
        if covering:
            chosen = min(covering, key=lambda c: sum(x is not None for t in c for x in t))
            break
    products = []
    for term in sorted(chosen, key=order):
        literals = [pin if bit else f"!{pin}" for pin, bit in zip(inputs, term) if bit is not None]
        products.append("(" + "&".join(literals) + ")")
    return " | ".join(products)


def arcs(inputs, table):
    """Sense and sensitising side states of every input.

    Returns {pin: (timing_sense, [side states])}, each side state a tuple of
    (pin, level) pairs of the other inputs, for inputs that change the output.
    """
    found = {}
    for pin, senses in side_senses(inputs, table).items():
        kinds = set(senses.values())
        found[pin] = ("non_unate" if len(kinds) > 1 else kinds.pop(), list(senses))
    return found


def side_senses(inputs, table):
    """The sense of every input under each side state that sensitises it, {pin: {side state: sense}}."""
    found = {}
    for position, pin in enumerate(inputs):
        others = [p for p in inputs if p != pin]
        for rest in itertools.product((0, 1), repeat=len(others)):
            low, high = list(rest), list(rest)
            low.insert(position, 0)
            high.insert(position, 1)
            before, after = table[tuple(low)], table[tuple(high)]
            if before != after:
                sense = "positive_unate" if after > before else "negative_unate"
                found.setdefault(pin, {})[tuple(zip(others, rest))] = sense
    return found
