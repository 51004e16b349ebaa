import re
from dataclasses import replace

from .. import kits, spice
from ..netlist import RAIL_LEVELS

# Lines that the deck echoes around each device's answers
MARK = "ciwave-device"
SHEET = re.compile(r"^\s*rsh\s+(\S+)\s*$", re.MULTILINE)
SQUARES = re.compile(r"^@m\.\S+\[(nrd|nrs)\]\s*=\s*(\S+)\s*$", re.MULTILINE)


class ResistorError(Exception):
    pass


def job(devices, corner, label):
    """One operating point of every device as the kit ships it, asking ngspice for RSH, NRD and NRS of each."""
    lines, queries = [], []
    for device in devices:
        rail = "high" if RAIL_LEVELS.get(device.bulk, 0.0) > 0 else "low"
        lines.append(replace(device, drain=rail, gate=rail, source=rail, bulk=rail).line())
        transistor = f"m.{device.name.lower()}.{kits.transistor_name(device.model)}"
        queries += [f"echo {MARK} {device.name}", f"showmod {transistor} : rsh",
                    f"print @{transistor}[nrd] @{transistor}[nrs]"]
    deck = spice.template("resistors.sp").substitute(
        title=f"diffusion resistors {label}", models=kits.fet_models(corner.process), temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:.9g}", devices="\n".join(lines), queries="\n".join(queries))
    return spice.Job(f"{label} diffusion resistors", deck)


def read(result, devices, label):
    """{device name: (drain ohms, source ohms)} from the log of job: RSH times NRD and NRS."""
    parts = result.log.split(f"{MARK} ")
    found = {}
    for part in parts[1:]:
        name = part.split()[0]
        sheet = SHEET.findall(part)
        squares = dict(SQUARES.findall(part))
        if len(sheet) != 1 or set(squares) != {"nrd", "nrs"}:
            raise ResistorError(f"{label}: ngspice's answer for {name} not understood")
        rsh = float(sheet[0])
        found[name] = (rsh * float(squares["nrd"]), rsh * float(squares["nrs"]))
    missing = [device.name for device in devices if device.name not in found]
    if missing:
        raise ResistorError(f"{label}: no diffusion resistors for {', '.join(missing)}")
    for name, ohms in found.items():
        if not all(value >= 0.0 for value in ohms):
            raise ResistorError(f"{label}: {name} has negative diffusion resistance {ohms}")
    return found


def measure(devices, corner, label, executor=None):
    devices = list(devices)
    return read(spice.run_all([job(devices, corner, label)], executor)[0], devices, label)
