import os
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
