import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kits


class LayoutError(Exception):
    pass


LIBRARIES = {"sky130_fd_sc_hd": "sky130hd", "sky130_fd_sc_hdll": "sky130hdll"}

LAYERS = {
    "li1": (67, 20),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
}
ROUTING = ("met1", "met2")

# Lengths in nm on the kit's 1 nm database grid
CUT = 170
VIA = 150
PAD = 320
WIDTH = 140
RAIL_TOP = 240
RAIL_BOTTOM = 2480
SPACING = 140
ROW_HEIGHT = 2720
TRUNK_Y = 4000
TAP_SPACING = 20000
TAPS = 50
UPPER_ROW_Y = 5500
CELL_GAP = 1000


@dataclass(frozen=True)
class Receiver:
    cell: str
    pin: str


@dataclass(frozen=True)
class Net:
    name: str
    library: str
    driver: str
    receivers: tuple
    length: float
    trunk_layer: str
    riser_layer: str

    @property
    def kit(self):
        return kits.kit(LIBRARIES[self.library])

    def cell(self, name):
        return f"{self.library}__{name}"


@dataclass(frozen=True)
class Pin:
    instance: str
    pin: str
    cell: str
    role: str

    @property
    def label(self):
        return pin_label(self.instance, self.pin)


@dataclass(frozen=True)
class Macro:
    width: int
    pins: dict
    directions: dict


def read_nets(path):
    path = Path(path)
    if not path.exists():
        raise LayoutError(f"no net list at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: {error}") from None
    nets = []
    try:
        for entry in data["net"]:
            receivers = []
            for text in entry["receivers"]:
                cell, _, pin = str(text).partition("/")
                if not pin:
                    raise LayoutError(f"{path}: receiver {text!r} of {entry['name']} is not CELL/PIN")
                receivers.append(Receiver(cell, pin))
            nets.append(Net(
                name=str(entry["name"]),
                library=str(entry["library"]),
                driver=str(entry["driver"]),
                receivers=tuple(receivers),
                length=float(entry["length"]),
                trunk_layer=str(entry["trunk_layer"]),
                riser_layer=str(entry["riser_layer"]),
            ))
    except (KeyError, TypeError, ValueError) as error:
        raise LayoutError(f"{path}: missing or malformed entry {error}") from None
    names = [net.name for net in nets]
    if len(set(names)) != len(names):
        raise LayoutError(f"{path}: net names repeat")
    for net in nets:
        check(net)
    return nets


def check(net):
    if net.library not in LIBRARIES:
        raise LayoutError(f"{net.name}: unknown library {net.library}")
    if not 1 <= len(net.receivers) <= 4:
        raise LayoutError(f"{net.name}: {len(net.receivers)} receivers, the generator draws one to four")
    if not 20.0 <= net.length <= 2000.0:
        raise LayoutError(f"{net.name}: trunk of {net.length} um is outside 20 um to 2 mm")
    for layer in (net.trunk_layer, net.riser_layer):
        if layer not in ROUTING:
            raise LayoutError(f"{net.name}: routing layer {layer} is not one of {', '.join(ROUTING)}")
    if net.riser_layer != "met2":
        raise LayoutError(f"{net.name}: risers cross the met1 rails and must be on met2")


def pin_label(instance, pin):
    return f"pin_{instance}_{pin}"


def tap_label(net, index):
    return f"{net}_tap{index}"


def junction_label(net, index):
    return f"{net}_junction{index}"


# LEF

def nm(text):
    return round(float(text) * 1000)


def read_macros(lef, cells):
    text = Path(lef).read_text()
    macros = {}
    for cell in cells:
        match = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}\n", text, re.S | re.M)
        if match is None:
            raise LayoutError(f"{cell} is not in {lef}")
        body = match.group(1)
        width = nm(re.search(r"SIZE (\S+) BY", body).group(1))
        pins, directions = {}, {}
        for name, pin in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", body, re.S | re.M):
            directions[name] = re.search(r"DIRECTION (\S+) ;", pin).group(1)
            rects = []
            for layer, shapes in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT [^;]*;\n)+)", pin):
                if layer == "li1":
                    for rect in re.findall(r"RECT ([^;]*);", shapes):
                        rects.append(db.Box(*(nm(value) for value in rect.split())))
            pins[name] = rects
        macros[cell] = Macro(width, pins, directions)
    return macros


def access_point(cell, pin, macro):
    """Centre of the mcon on the pin, clear of the rails by the met1 pad."""
    if pin not in macro.pins or not macro.pins[pin]:
        raise LayoutError(f"{cell} has no li1 pin {pin}")
    low = RAIL_TOP + SPACING + PAD // 2
    high = RAIL_BOTTOM - SPACING - PAD // 2
    best = None
    for rect in macro.pins[pin]:
        if rect.width() < CUT or rect.height() < CUT:
            continue
        bottom = max(rect.bottom + CUT // 2, low)
        top = min(rect.top - CUT // 2, high)
        if bottom > top:
            continue
        y = min(max(rect.center().y, bottom), top)
        x = rect.center().x
        if best is None or rect.area() > best[0]:
            best = (rect.area(), db.Point(x // 5 * 5, y // 5 * 5))
    if best is None:
        raise LayoutError(f"{cell} pin {pin} has no room for an mcon clear of the rails")
    return best[1]


# DRAWING

def square(point, size):
    return db.Box(point.x - size // 2, point.y - size // 2, point.x + size // 2, point.y + size // 2)


def wire(start, end, width):
    half = width // 2
    return db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                  max(start.x, end.x) + half, max(start.y, end.y) + half)


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def add(self, layer, box):
        self.top.shapes(self.layers[layer]).insert(box)

    def pin_stack(self, point):
        self.add("mcon", square(point, CUT))
        self.add("met1", square(point, PAD))
        self.add("via", square(point, VIA))
        self.add("met2", square(point, PAD))

    def junction(self, point, trunk_layer):
        if trunk_layer == "met1":
            self.add("met1", square(point, PAD))
            self.add("via", square(point, VIA))
            self.add("met2", square(point, PAD))


def placements(net, macros):
    """Instance name, cell, pin, role, origin and access point of every pin of the net."""
    driver = net.cell(net.driver)
    outputs = [pin for pin, direction in macros[driver].directions.items() if direction == "OUTPUT"]
    if len(outputs) != 1:
        raise LayoutError(f"{driver} has outputs {outputs}, a driver needs one")
    point = access_point(driver, outputs[0], macros[driver])
    rows = [("driver", driver, outputs[0], "driver", db.Point(-point.x, 0), point)]

    length = round(net.length * 1000)
    count = len(net.receivers)
    for index, receiver in enumerate(net.receivers):
        cell = net.cell(receiver.cell)
        if macros[cell].directions.get(receiver.pin) != "INPUT":
            raise LayoutError(f"{net.name}: {cell} pin {receiver.pin} is not an input")
        point = access_point(cell, receiver.pin, macros[cell])
        x = length * (count - index) // count // 5 * 5
        y = 0 if index % 2 == 0 else UPPER_ROW_Y
        rows.append((f"load{index + 1}", cell, receiver.pin, "load", db.Point(x - point.x, y), point))
    if rows[1][4].x + rows[1][5].x != length:
        raise LayoutError(f"{net.name}: the first load does not end the trunk")

    boxes = [(name, db.Box(origin.x, origin.y, origin.x + macros[cell].width, origin.y + ROW_HEIGHT))
             for name, cell, _, _, origin, _ in rows]
    for first in range(len(boxes)):
        for second in range(first + 1, len(boxes)):
            if boxes[first][1].enlarged(CELL_GAP // 2, 0).overlaps(boxes[second][1].enlarged(CELL_GAP // 2, 0)):
                raise LayoutError(
                    f"{net.name}: {boxes[first][0]} and {boxes[second][0]} overlap at {net.length} um"
                )
    return rows


def build(net, path):
    """Write the net's GDS with a top cell named after the net and return its pins."""
    check(net)
    kit = net.kit
    for source in (kit.gds, kit.lef):
        if not Path(source).exists():
            raise LayoutError(f"{net.name}: missing {source}")
    cells = sorted({net.cell(net.driver)} | {net.cell(receiver.cell) for receiver in net.receivers})
    macros = read_macros(kit.lef, cells)
    rows = placements(net, macros)

    library = db.Layout()
    library.read(str(kit.gds))
    layout = db.Layout()
    layout.dbu = library.dbu
    top = layout.create_cell(net.name)
    copies = {}
    for cell in cells:
        source = library.cell(cell)
        if source is None:
            raise LayoutError(f"{net.name}: {cell} is not in {kit.gds}")
        copies[cell] = layout.create_cell(cell)
        copies[cell].copy_tree(source)

    # INSTANCES
    pins = []
    drawing = Drawing(layout, top)
    for name, cell, pin, role, origin, point in rows:
        instance = top.insert(db.CellInstArray(copies[cell].cell_index(), db.Trans(origin)))
        # Magic takes GDS property 61 as the instance name
        instance.set_property(61, name)
        pins.append(Pin(name, pin, cell, role))

    # ROUTES
    trunk_points = []
    for name, cell, pin, role, origin, point in rows:
        at_pin = point + db.Vector(origin.x, origin.y)
        at_trunk = db.Point(at_pin.x, TRUNK_Y)
        drawing.pin_stack(at_pin)
        drawing.add("met2", wire(at_pin, at_trunk, WIDTH))
        drawing.junction(at_trunk, net.trunk_layer)
        trunk_points.append(at_trunk)
    start = min(trunk_points, key=lambda point: point.x)
    end = max(trunk_points, key=lambda point: point.x)
    drawing.add(net.trunk_layer, wire(start, end, WIDTH))

    # LABELS
    # Magic's extresist puts a node at every label. Labels at the mcons mark
    # where the net meets each cell, labels where the risers meet the trunk
    # keep the riser stacks apart from the trunk, and taps split the trunk
    # into segments, which a straight wire would otherwise not have.
    for name, cell, pin, role, origin, point in rows:
        at_pin = point + db.Vector(origin.x, origin.y)
        top.shapes(drawing.layers["li1.label"]).insert(db.Text(pin_label(name, pin), db.Trans(at_pin)))
    segments = min(TAPS, max(1, round((end.x - start.x) / TAP_SPACING)))
    trunk_labels = drawing.layers[f"{net.trunk_layer}.label"]
    top.shapes(trunk_labels).insert(db.Text(net.name, db.Trans(start)))
    for index, point in enumerate(sorted(trunk_points, key=lambda point: point.x)[1:], 1):
        top.shapes(trunk_labels).insert(db.Text(junction_label(net.name, index), db.Trans(point)))
    for index in range(1, segments):
        x = start.x + (end.x - start.x) * index // segments
        top.shapes(trunk_labels).insert(db.Text(tap_label(net.name, index), db.Trans(db.Point(x, TRUNK_Y))))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return pins
