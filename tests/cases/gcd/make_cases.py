import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from ciwave import kits
from ciwave.nets import extract, layout, rc

HERE = Path(__file__).resolve().parent
RESULTS = Path("/work/runs/gcd/results/sky130hd/gcd/base")
LONGEST = 10
FANOUT = 5
VIA_PREFIX = "VIA_"


# DEF

def statements(text, section):
    body = re.search(rf"^{section} \d+ ;\n(.*?)^END {section}", text, re.S | re.M).group(1)
    return [part.strip() for part in re.split(r";\s*\n", body) if part.strip().startswith("-")]


def read_def(path):
    text = Path(path).read_text()
    components = {}
    for item in statements(text, "COMPONENTS"):
        match = re.match(r"- (\S+) (\S+) .*?\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", item, re.S)
        if match:
            name, cell, x, y, orient = match.groups()
            components[name] = (cell, int(x), int(y), orient)
    nets = {}
    for item in statements(text, "NETS"):
        head, _, routing = item.partition("+ ROUTED")
        name = head.split()[1]
        pins = re.findall(r"\( (\S+) (\S+) \)", head.split("+")[0])
        length, vias = 0, []
        for segment in re.split(r"\bNEW\b", routing):
            words = segment.replace("(", " ( ").replace(")", " ) ").split()
            points, previous = [], None
            for index, word in enumerate(words):
                if word == "(":
                    x, y = words[index + 1], words[index + 2]
                    x = previous[0] if x == "*" else int(x)
                    y = previous[1] if y == "*" else int(y)
                    previous = (x, y)
                    points.append(previous)
            for a, b in zip(points, points[1:]):
                length += abs(a[0] - b[0]) + abs(a[1] - b[1])
            if words and words[0] == "li1" and "L1M1" in segment and points:
                vias.append(points[-1])
        nets[name] = (pins, length / 1000.0, vias)
    return components, nets


def unescape(name):
    return name.replace("\\", "")


# SELECTION

def candidates(components, nets, macros):
    """Nets with one cell output and cell inputs on li1 only, with their driver first."""
    chosen = {}
    for name, (pins, length, vias) in nets.items():
        if any(instance == "PIN" for instance, _ in pins) or len(pins) < 2:
            continue
        roles = []
        for instance, pin in pins:
            cell = components[instance][0]
            direction = macros[cell].directions.get(pin) if cell in macros else None
            roles.append((direction, instance, pin))
        # A pin drawn on met1 meets the route without an mcon to mark it
        if any(not macros[components[instance][0]].pins.get(pin) for _, instance, pin in roles):
            continue
        outputs = [r for r in roles if r[0] == "OUTPUT"]
        if len(outputs) != 1 or any(r[0] != "INPUT" for r in roles if r not in outputs):
            continue
        chosen[name] = (outputs + [r for r in roles if r not in outputs], length, vias)
    return chosen


def placed(rect, origin_x, origin_y, orient, width, height):
    x1, y1, x2, y2 = rect.left, rect.bottom, rect.right, rect.top
    if orient == "N":
        box = (x1, y1, x2, y2)
    elif orient == "FS":
        box = (x1, height - y2, x2, height - y1)
    elif orient == "S":
        box = (width - x2, height - y2, width - x1, height - y1)
    elif orient == "FN":
        box = (width - x2, y1, width - x1, y2)
    else:
        raise SystemExit(f"orientation {orient} is not handled")
    return db.Box(box[0] + origin_x, box[1] + origin_y, box[2] + origin_x, box[3] + origin_y)


# MAIN

def main():
    results = Path(sys.argv[1]) if len(sys.argv) > 1 else RESULTS
    kit = kits.kit("sky130hd")
    components, nets = read_def(results / "6_final.def")
    cells = sorted({cell for cell, *_ in components.values() if cell.startswith(kit.library + "__")})
    lef_text = Path(kit.lef).read_text()
    macros = layout.read_macros(kit.lef, [c for c in cells if f"MACRO {c}\n" in lef_text])
    heights = {c: round(float(re.search(rf"MACRO {c}\n.*?SIZE \S+ BY (\S+) ;", lef_text, re.S).group(1)) * 1000)
               for c in macros}

    def access(instance, pin, vias):
        cell, x, y, orient = components[instance]
        rects = [placed(r, x, y, orient, macros[cell].width, heights[cell]) for r in macros[cell].pins[pin]]
        return [p for p in vias if any(r.contains(db.Point(*p)) for r in rects)]

    # Extraction cuts each net at one mcon per pin, so pins reached by two are left out
    usable, skipped = {}, []
    for net, (roles, length, vias) in candidates(components, nets, macros).items():
        if all(len(access(instance, pin, vias)) == 1 for _, instance, pin in roles):
            usable[net] = (roles, length, vias)
        else:
            skipped.append(net)
    # Twice the count is labelled, so that nets Magic cannot cut have stand-ins
    by_length = sorted(usable, key=lambda n: (-usable[n][1], n))
    by_fanout = sorted(usable, key=lambda n: (-len(usable[n][0]), n))
    labelled = list(dict.fromkeys(by_length[:2 * LONGEST] + by_fanout[:2 * (LONGEST + FANOUT)]))
    print("left out, a pin with several mcons:", " ".join(sorted(skipped)))

    # Labels name instances i0, i1 and so on, since the design's names hold
    # '/', which Magic takes as its hierarchy separator
    gds = db.Layout()
    gds.read(str(results / "6_final.gds"))
    top = gds.cell("gcd")
    for instance in [i for i in top.each_inst() if gds.cell(i.cell_index).name.startswith(VIA_PREFIX)]:
        instance.flatten()
    # Abutting rows put an N and an FS cell at one origin, so places carry the orientation
    signs = {"N": (1, 1), "FS": (1, -1), "S": (-1, -1), "FN": (-1, 1)}
    by_place = {}
    for i in top.each_inst():
        matrix = db.Trans(i.trans.rot, i.trans.is_mirror(), 0, 0)
        corner = matrix * db.Point(1, 1)
        by_place[gds.cell(i.cell_index).name, i.trans.disp.x, i.trans.disp.y, corner.x, corner.y] = i
    aliases, places = {}, {}
    for index, (name, (cell, x, y, orient)) in enumerate(sorted(components.items())):
        width = macros[cell].width if cell in macros else 0
        height = heights.get(cell, 0)
        disp = {"N": (x, y), "FS": (x, y + height), "S": (x + width, y + height), "FN": (x + width, y)}[orient]
        if (cell, *disp, *signs[orient]) not in by_place:
            raise SystemExit(f"{name}: no {cell} at {disp} {orient} in 6_final.gds")
        aliases[name] = f"i{index}"
        places[cell, *disp, *signs[orient]] = name

    labels = gds.layer(67, 5)
    cases = []
    for net in labelled:
        roles, length, vias = usable[net]
        pins = []
        for direction, instance, pin in roles:
            cell = components[instance][0]
            points = access(instance, pin, vias)
            alias = aliases[instance]
            top.shapes(labels).insert(db.Text(layout.pin_label(alias, pin), db.Trans(db.Point(*points[0]))))
            pins.append(layout.Pin(alias, pin, cell, "driver" if direction == "OUTPUT" else "load"))
        cases.append((net, length, pins))

    if len(sys.argv) > 2 and (Path(sys.argv[2]) / "gcd_flat.res.ext").exists():
        folder, seconds = Path(sys.argv[2]), 0.0
    else:
        folder = Path(sys.argv[2] if len(sys.argv) > 2 else tempfile.mkdtemp(prefix="ciwave-gcd-"))
        folder.mkdir(parents=True, exist_ok=True)
        gds.write(str(folder / "gcd.gds"))
        seconds = extract.run_magic(kit, [("gcd", folder / "gcd.gds")], folder)

    # Magic's instance names, found by place in its .ext (5 nm units)
    magic_names = {}
    for cell, use, *matrix in re.findall(r"^use (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$",
                                         (folder / "gcd.ext").read_text(), re.M):
        magic_names[places[cell, int(matrix[2]) * 5, int(matrix[5]) * 5, int(matrix[0]), int(matrix[4])]] = use
    by_alias = {alias: name for name, alias in aliases.items()}

    connections, capacitors = extract.read_hierarchy(folder / "gcd.hier.spice", "gcd")
    nodes, resistors, terminals = extract.read_resistance(folder / "gcd_flat.res.ext")
    networks, failures = {}, []
    for net, length, pins in cases:
        name = extract.identifier(unescape(net))
        in_magic = [layout.Pin(magic_names[by_alias[p.instance]], p.pin, p.cell, p.role) for p in pins]
        try:
            _, total = extract.route_capacitance(name, in_magic, connections, capacitors)
            kept, route = extract.cut_at_pins(name, pins, nodes, resistors, terminals)
            networks[net] = (length, extract.network(name, pins, kept, route, nodes, total))
        except extract.ExtractError as error:
            failures.append(str(error))
    longest = [n for n in by_length if n in networks][:LONGEST]
    widest = [n for n in by_fanout if n in networks and n not in longest][:FANOUT]

    # WRITE
    for path in HERE.glob("*.spice"):
        path.unlink()
    for net in longest + widest:
        length, (network, scale) = networks[net]
        design = [rc.Pin(p.role, unescape(by_alias[p.instance]), p.pin, p.cell, p.node) for p in network.pins]
        (HERE / f"{network.name}.spice").write_text(rc.text(rc.Net(
            network.name, design, network.resistors, network.capacitors)))
        kind = "length" if net in longest else "fanout"
        print(f"{kind} {network.name} {unescape(net)} routed {length:.1f} um fanout {len(design) - 1} "
              f"nodes {len(network.nodes)} "
              f"R {len(network.resistors)} C {len(network.capacitors)} total R {network.total_resistance:.1f} "
              f"total C {network.total_capacitance:.4g} scale {scale:.2f}")
    for failure in failures:
        print("not extracted:", failure)
    print(f"magic {seconds:.1f} s; run folder {folder}")


if __name__ == "__main__":
    main()
