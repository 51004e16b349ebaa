import functools
import hashlib
import os
import re
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    gds: Path
    netlist: Path
    liberty: str
    verilog: Path
    lef: Path

    def liberty_path(self, corner):
        path = Path(self.liberty.format(corner=corner))
        if not path.exists():
            raise KitError(f"{self.name}: no kit Liberty for corner {corner} at {path}")
        return path


@dataclass
class Specification:
    name: str
    kit: Kit
    corners: list
    cells: list
    parasitics: str
    limits: dict = field(default_factory=dict)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KitError(f"{self.name}: corner {name} is not in the specification")

    def cell(self, name):
        full = name if name.startswith(self.kit.library + "__") else f"{self.kit.library}__{name}"
        if full not in self.cells:
            raise KitError(f"{self.name}: cell {name} is not in the specification")
        return full


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_library():
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


# The files of a section that the MOSFETs need
FET_FILES = re.compile(r"^(parameters_\w+|models_global|models_fet)\.spice$")
REQUIRED_FILES = (re.compile(r"^parameters_fet_\w+\.spice$"), re.compile(r"^models_global\.spice$"),
                  re.compile(r"^models_fet\.spice$"))


def model_section(process, library=None):
    library = Path(library or model_library())
    if not library.exists():
        raise KitError(f"no model library at {library}")
    lines = None
    for raw in library.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".lib" and words[1:] == [process]:
            lines = []
        elif lines is not None and head == ".endl":
            return lines
        elif lines is not None:
            lines.append(line)
    if lines is not None:
        raise KitError(f"{library}: section {process} has no .endl")
    raise KitError(f"{library}: no section {process}")


def fet_models(process, library=None):
    """Deck lines that load the MOSFETs of a model section: its parameters and its FET files.

    Loading the whole section takes several seconds per ngspice process, most of
    it in device files that standard cells never use.
    """
    library = Path(library or model_library())
    kept = [f"* MOSFET models of section {process} of {library}"]
    names = []
    for line in model_section(process, library):
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            kept.append(line)
        elif head == ".include" and len(words) == 2:
            path = library.parent / words[1].strip('"')
            if FET_FILES.match(path.name):
                if not path.exists():
                    raise KitError(f"{library}: section {process} includes {path}, which is missing")
                kept.append(f".include {path}")
                names.append(path.name)
        else:
            raise KitError(f"{library}: section {process} has a line not understood: {line}")
    missing = [rule.pattern for rule in REQUIRED_FILES if not any(rule.match(name) for name in names)]
    if missing:
        raise KitError(f"{library}: section {process} includes no file matching {', '.join(missing)}")
    return "\n".join(kept)


def magic_rc():
    return pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def kit(name):
    root = pdk_root()
    if name == "sky130hd":
        base = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
        return Kit(
            name=name,
            library="sky130_fd_sc_hd",
            gds=base / "gds" / "sky130_fd_sc_hd.gds",
            netlist=base / "spice" / "sky130_fd_sc_hd.spice",
            liberty=str(base / "lib" / "sky130_fd_sc_hd__{corner}.lib"),
            verilog=base / "verilog" / "sky130_fd_sc_hd.v",
            lef=base / "lef" / "sky130_fd_sc_hd.lef",
        )
    if name == "sky130hdll":
        base = root / "sky130_fd_sc_hdll"
        return Kit(
            name=name,
            library="sky130_fd_sc_hdll",
            gds=base / "gds" / "sky130_fd_sc_hdll.gds",
            netlist=base / "cdl" / "sky130_fd_sc_hdll.cdl",
            liberty=str(base / "nldm" / "sky130_fd_sc_hdll__{corner}.lib.gz"),
            verilog=base / "verilog" / "sky130_fd_sc_hdll.v",
            lef=base / "lef" / "sky130_fd_sc_hdll_merged.lef",
        )
    raise KitError(f"unknown kit {name!r}: ciwave knows sky130hd and sky130hdll")


def read_specification(path):
    path = Path(path)
    if not path.exists():
        raise KitError(f"no specification at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    try:
        corners = [
            Corner(str(c["name"]), str(c["process"]), float(c["vdd"]), float(c["temp"]))
            for c in data["corner"]
        ]
        library = data["library"]
        cells = [str(c) for c in library["cells"]]
        kit_name = data["kit"]
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"{path}: missing or malformed entry {error}") from None
    name = path.name.split(".")[0]
    return Specification(
        name=name,
        kit=kit(kit_name),
        corners=corners,
        cells=cells,
        parasitics=str(library.get("parasitics", "")),
        limits=dict(data.get("limits", {})),
    )


# DEVICE CORES

# Junction parameters of BSIM4 that a core's model card sets to zero; a card
# that gives only the source ones leaves the drain twins to default to them
JUNCTION_PARAMETERS = ("cjs", "cjsws", "cjswgs", "jss", "jsws", "jswgs",
                       "cjd", "cjswd", "cjswgd", "jsd", "jswd", "jswgd")
CORE_SUFFIX = "__core"

# BSIM4 gives a device with no diffusion area and perimeter a saturation current
# of 1e-14 A whatever its card says, so a core instance carries these nominal
# ones (um and um squared); with the junction parameters at zero they add nothing
CORE_GEOMETRY = (("ad", "0.2"), ("as", "0.2"), ("pd", "2"), ("ps", "2"), ("nrd", "0"), ("nrs", "0"))


def device_type(model):
    """+1 for an nfet model and -1 for a pfet, as BSIM4 multiplies its reported voltages and charges."""
    if "nfet" in model:
        return 1.0
    if "pfet" in model:
        return -1.0
    raise KitError(f"model {model} is neither an nfet nor a pfet")


def core_name(model):
    return model + CORE_SUFFIX


@functools.lru_cache(maxsize=None)
def model_block(model, library=None):
    """Lines of the kit's subcircuit of model, with its binned model cards, from models_fet.

    Every core deck asks for them, and models_fet holds some 42,000 lines, so they are read once.
    """
    library = Path(library or model_library())
    path = library.parent / "continuous" / "models_fet.spice"
    if not path.exists():
        raise KitError(f"no FET models at {path}")
    lines = path.read_text().splitlines()
    opening = re.compile(rf"^\.subckt\s+{re.escape(model)}\s", re.IGNORECASE)
    start = next((k for k, line in enumerate(lines) if opening.match(line)), None)
    if start is None:
        raise KitError(f"{path}: no subcircuit {model}")
    stop = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if stop is None:
        raise KitError(f"{path}: subcircuit {model} has no .ends")
    return tuple(lines[start:stop + 1])


def core_card(model, library=None):
    """The kit's subcircuit of model renamed to core_name(model), its cards with every junction parameter at zero."""
    block = model_block(model, library)
    instances = [line.split() for line in block if line[:1].lower() == "m"]
    if len(instances) != 1 or len(instances[0]) < 6:
        raise KitError(f"subcircuit {model} has {len(instances)} transistor lines; a core needs one")
    card = instances[0][5]
    text = "\n".join(block)
    text = re.sub(rf"^(\.subckt\s+){re.escape(model)}\b", rf"\g<1>{core_name(model)}", text,
                  flags=re.IGNORECASE | re.MULTILINE)
    text = re.sub(rf"\b{re.escape(card)}\b", card + CORE_SUFFIX, text)
    given = re.compile(r"\b(" + "|".join(JUNCTION_PARAMETERS) + r")\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)
    text = given.sub(lambda match: f"{match.group(1)} = 0", text)
    cards = re.compile(r"^(\.model\s+\S+\s+[np]mos)\s*$", re.IGNORECASE | re.MULTILINE)
    zeros = "+ " + " ".join(f"{name} = 0" for name in JUNCTION_PARAMETERS)
    text, count = cards.subn(lambda match: f"{match.group(1)}\n{zeros}", text)
    if not count:
        raise KitError(f"subcircuit {model} has no model cards of the form '.model NAME nmos'")
    return text + "\n"


def core_models(process, models, library=None):
    """fet_models(process) and an include of the core cards of models, written once to a folder outside the project."""
    cards = "".join(core_card(model, library) for model in sorted(set(models)))
    digest = hashlib.sha256(cards.encode()).hexdigest()[:16]
    folder = Path(tempfile.gettempdir()) / "ciwave-cores"
    path = folder / f"cores_{digest}.spice"
    if not path.exists():
        folder.mkdir(parents=True, exist_ok=True)
        scratch = path.with_suffix(f".{os.getpid()}.tmp")
        scratch.write_text(cards)
        os.replace(scratch, path)
    return fet_models(process, library) + f"\n* Device cores: junction parameters at zero\n.include {path}"


@functools.lru_cache(maxsize=None)
def transistor_name(model, library=None):
    """Name of the transistor line inside the kit's subcircuit of model, as ngspice's @ vectors need it."""
    names = [line.split()[0].lower() for line in model_block(model, library) if line[:1].lower() == "m"]
    if len(names) != 1:
        raise KitError(f"subcircuit {model} has {len(names)} transistor lines; ciwave reads one")
    return names[0]


def device_vector(instance, model, quantity, library=None):
    """ngspice's vector of an instance parameter of the transistor inside subcircuit instance x<instance>."""
    return f"@m.{instance.lower()}.{transistor_name(model, library)}[{quantity}]"
