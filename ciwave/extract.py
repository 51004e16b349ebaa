import shutil
import subprocess
import tempfile
from importlib import resources
from pathlib import Path

from . import kits
from .netlist import Netlist, NetlistError, parse, subckt_ports


class ExtractError(Exception):
    pass


def tcl_list(items):
    return "{" + " ".join(items) + "}"


def extract(kit, cells):
    """Extract kit cells flat from the kit's GDS with Magic, C only, cthresh 0.

    Returns a Netlist for each cell with the kit netlist's port order. The run
    folder is temporary; the caller writes what it keeps.
    """
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    for path in (kit.gds, kit.netlist, kits.magic_rc()):
        if not Path(path).exists():
            raise ExtractError(f"{kit.name}: missing {path}")
    reference = Path(kit.netlist).read_text()

    ports = {}
    for cell in cells:
        try:
            ports[cell] = subckt_ports(reference, cell)
        except NetlistError:
            raise ExtractError(f"{kit.name}: {cell} is not in the kit netlist {kit.netlist}") from None

    folder = Path(tempfile.mkdtemp(prefix="ciwave-magic-"))
    script = resources.files("ciwave").joinpath("magic", "extract.tcl").read_text()
    settings = (
        f"set gds_file {kit.gds}\n"
        f"set netlist_file {kit.netlist}\n"
        f"set cells {tcl_list(cells)}\n"
        f"set out_dir {folder}\n"
    )
    (folder / "extract.tcl").write_text(settings + script)
    with open(folder / "magic.txt", "w") as log:
        code = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(kits.magic_rc()), "extract.tcl"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        ).returncode
    if code != 0:
        raise ExtractError(f"{kit.name}: magic exited with {code}; log {folder / 'magic.txt'}")

    netlists = {}
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.exists():
            raise ExtractError(f"{kit.name}: magic wrote no netlist for {cell}; log {folder / 'magic.txt'}")
        try:
            flat = parse(path.read_text(), f"{cell}_flat")
        except NetlistError as error:
            raise ExtractError(f"{kit.name}: {error}; netlist {path}") from None
        if sorted(flat.ports) != sorted(ports[cell]):
            raise ExtractError(
                f"{kit.name}: {cell} extracted with ports {flat.ports}, kit netlist has {ports[cell]}"
            )
        netlists[cell] = Netlist(cell, ports[cell], flat.devices, flat.capacitors)
    shutil.rmtree(folder, ignore_errors=True)
    return netlists
