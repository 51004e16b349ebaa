from dataclasses import dataclass

from .netlist import RAIL_LEVELS, SUPPLIES, Netlist, channel_components


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    """A channel-connected component: its devices, the one net it drives, its gate nets and its stack nodes."""
    devices: tuple
    output: str
    inputs: tuple
    internal: tuple

    @property
    def stacked(self):
        return bool(self.internal)

    @property
    def names(self):
        return tuple(device.name for device in self.devices)


# STAGES

def cell_stages(netlist):
    """The stages of a cell in the order of their signal flow, each after the stages that drive its gates."""
    component = channel_components(netlist.devices, SUPPLIES)
    groups = {}
    for device in netlist.devices:
        ends = [net for net in (device.drain, device.source) if net not in SUPPLIES]
        if not ends:
            raise StageError(f"{netlist.name}: {device.name} has both channel ends on supplies")
        groups.setdefault(component[ends[0]], []).append(device)

    found = []
    for members in groups.values():
        channel = sorted({net for d in members for net in (d.drain, d.source) if net not in SUPPLIES})
        if not any(net in SUPPLIES for d in members for net in (d.drain, d.source)):
            raise StageError(f"{netlist.name}: the stage of {', '.join(d.name for d in members)} on "
                             f"{', '.join(channel)} has no channel path to a supply")
        outside = {d.gate for d in netlist.devices if d not in members}
        driven = [net for net in channel if net in netlist.ports or net in outside]
        if len(driven) != 1:
            what = "drives no pin or gate" if not driven else f"drives {len(driven)} nets {driven}"
            raise StageError(f"{netlist.name}: the stage of {', '.join(d.name for d in members)} {what}")
        output = driven[0]
        inputs = tuple(sorted({d.gate for d in members}))
        internal = tuple(net for net in channel if net != output)
        found.append(Stage(tuple(members), output, inputs, internal))
    return ordered(netlist, found)


def ordered(netlist, found):
    """Stages sorted so that each follows every stage that drives its gates; a loop is an error."""
    driver = {stage.output: stage for stage in found}
    done, placed = [], set()

    def visit(stage, path):
        if stage.output in placed:
            return
        if stage.output in path:
            loop = path[path.index(stage.output):] + [stage.output]
            raise StageError(f"{netlist.name}: a loop between stages through {' -> '.join(loop)}; "
                             "ciwave solves cells without feedback")
        for net in stage.inputs:
            if net in driver:
                visit(driver[net], path + [stage.output])
        placed.add(stage.output)
        done.append(stage)

    for stage in sorted(found, key=lambda s: s.output):
        visit(stage, [])
    return done


# CHAINS

def chain(stages, input_pin, output_pin):
    """Stages on a path from input_pin to output_pin, in signal order."""
    reached, ahead = {input_pin}, []
    for stage in stages:
        if reached & set(stage.inputs):
            reached.add(stage.output)
            ahead.append(stage)
    needed = {output_pin}
    behind = set()
    for stage in reversed(stages):
        if stage.output in needed:
            behind.add(stage.output)
            needed |= set(stage.inputs)
    found = [stage for stage in ahead if stage.output in behind]
    if not found or found[-1].output != output_pin:
        raise StageError(f"no chain of stages from {input_pin} to {output_pin}")
    return found


def cone(stages, last):
    """last and every stage that drives its gates, directly or through others, in signal order."""
    needed = set(last.inputs)
    found = [last]
    for stage in reversed(stages[:stages.index(last)]):
        if stage.output in needed:
            found.append(stage)
            needed |= set(stage.inputs)
    return found[::-1]


def sub_netlist(netlist, names, output):
    """The devices of netlist named by names as a cell of their own.

    Its ports are the cell's ports that they touch, output, and the gates
    that no device among them drives. The wiring capacitors are left out.
    """
    chosen = [device for device in netlist.devices if device.name in set(names)]
    if len(chosen) != len(set(names)):
        missing = sorted(set(names) - {device.name for device in chosen})
        raise StageError(f"{netlist.name}: no devices {missing}")
    nets = {net for d in chosen for net in (d.drain, d.gate, d.source, d.bulk)}
    channel = {net for d in chosen for net in (d.drain, d.source)}
    if output not in channel:
        raise StageError(f"{netlist.name}: {output} is on no channel of {', '.join(names)}")
    extra = sorted(net for net in nets - set(netlist.ports) if net == output or net not in channel)
    return Netlist(netlist.name, [pin for pin in netlist.ports if pin in nets] + extra, chosen)


# LEVELS

def settled_level(netlist, stage, levels):
    """The logic level, 0 or 1, at which a stage holds its output with its gates at levels {net: 0 or 1}.

    A device conducts when an nfet's gate is 1 or a pfet's is 0. The
    output must reach exactly one of the supplies through conducting
    channels.
    """
    from .kits import device_type

    missing = sorted(set(stage.inputs) - set(levels))
    if missing:
        raise StageError(f"{netlist.name}: no level for {missing}, the gates of the stage driving {stage.output}")
    on = [d for d in stage.devices if levels[d.gate] == (1 if device_type(d.model) > 0 else 0)]
    reached, front = {stage.output}, [stage.output]
    while front:
        net = front.pop()
        for device in on:
            for a, b in ((device.drain, device.source), (device.source, device.drain)):
                if a == net and b not in reached:
                    reached.add(b)
                    if b not in SUPPLIES:
                        front.append(b)
    high, low = bool(reached & {"VPWR", "VPB"}), bool(reached & {"VGND", "VNB"})
    if high == low:
        what = "both supplies" if high else "neither supply"
        raise StageError(f"{netlist.name}: the stage driving {stage.output} reaches {what} with its gates at "
                         f"{dict(sorted((net, levels[net]) for net in stage.inputs))}")
    return int(high)


def side_levels(netlist, found, side):
    """Levels of the side pins and of every net that stages drive from them and the supplies alone, in signal
    order."""
    levels = {pin: int(share) for pin, share in RAIL_LEVELS.items()} | dict(side)
    for stage in found:
        if all(net in levels for net in stage.inputs):
            levels[stage.output] = settled_level(netlist, stage, levels)
    return levels
