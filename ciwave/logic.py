import itertools

from . import kits, spice

RAIL_MARGIN = 0.1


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
    for position, pin in enumerate(inputs):
        rises, falls, sides = False, False, []
        others = [p for p in inputs if p != pin]
        for rest in itertools.product((0, 1), repeat=len(others)):
            low = list(rest)
            low.insert(position, 0)
            high = list(rest)
            high.insert(position, 1)
            before, after = table[tuple(low)], table[tuple(high)]
            if before != after:
                sides.append(tuple(zip(others, rest)))
                rises |= after > before
                falls |= after < before
        if not sides:
            continue
        sense = "non_unate" if rises and falls else "positive_unate" if rises else "negative_unate"
        found[pin] = (sense, sides)
    return found
