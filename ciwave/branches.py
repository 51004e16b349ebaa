from dataclasses import dataclass

from .netlist import RAIL_LEVELS, channel_components

AXIS_LIMIT = 3


class BranchError(Exception):
    pass


@dataclass(frozen=True)
class Branch:
    devices: tuple
    channel: tuple
    gate: str
    axes: tuple
    fixed: tuple

    @property
    def name(self):
        return "+".join(device.name if hasattr(device, "name") else device for device in self.devices)

    def role(self, net):
        if net in self.axes:
            return ("axis", self.axes.index(net))
        levels = dict(self.fixed)
        if net not in levels:
            raise BranchError(f"branch {self.name}: net {net} is neither an axis nor fixed")
        return ("fixed", round(levels[net], 9))

    @property
    def key(self):
        """Equal for branches that one table serves: same devices in the same terminal roles."""
        return tuple(sorted(
            (d.model, d.width, d.length, tuple(sorted(d.params)),
             self.role(d.drain), self.role(d.gate), self.role(d.source), self.role(d.bulk))
            for d in self.devices
        ))

    @property
    def currents(self):
        """Axes that are channel nets, where the branch has a dc_current."""
        return tuple(net for net in self.axes if net in self.channel)


# DECOMPOSITION

def held_levels(netlist, arc, vdd):
    levels = {pin: share * vdd for pin, share in RAIL_LEVELS.items()}
    for pin, level in arc.side:
        if pin not in netlist.ports:
            raise BranchError(f"{netlist.name} {arc.name}: side pin {pin} is not a port")
        levels[pin] = level * vdd
    return levels


def stage_devices(netlist, output, held):
    """Devices of the channel-connected component with output on its channels, joined through unheld nets."""
    component = channel_components(netlist.devices, held)
    if output not in component:
        raise BranchError(f"{netlist.name}: no stage has {output} on a transistor channel")
    return [d for d in netlist.devices
            if any(component.get(net) == component[output] for net in (d.drain, d.source))]


def channel_distances(devices, output, held):
    """Channel steps from the output to every net of the stage; held nets end a path."""
    distance = {output: 0}
    front = [output]
    while front:
        step = []
        for net in front:
            for device in devices:
                ends = (device.drain, device.source)
                if net not in ends:
                    continue
                other = ends[1] if ends[0] == net else ends[0]
                if other not in distance:
                    distance[other] = distance[net] + 1
                    if other not in held:
                        step.append(other)
        front = sorted(step)
    return distance


def check_paths(netlist, arc, devices, held):
    """Every channel net of the stage must reach a held net through channels."""
    reached = set(held)
    grown = True
    while grown:
        grown = False
        for device in devices:
            ends = {device.drain, device.source}
            if ends & reached and not ends <= reached:
                reached |= ends
                grown = True
    floating = sorted({n for d in devices for n in (d.drain, d.source)} - reached)
    if floating:
        raise BranchError(f"{netlist.name} {arc.name}: {', '.join(floating)} have no DC path through "
                          f"channels to a rail or a driven pin")


def stage_branches(netlist, arc, vdd):
    """Branches of the stage that drives arc.output, with their gates bound for the arc."""
    levels = held_levels(netlist, arc, vdd)
    held = set(levels) | {arc.input}
    devices = stage_devices(netlist, arc.output, held)
    check_paths(netlist, arc, devices, held)

    distance = channel_distances(devices, arc.output, held)
    nets = sorted((net for net in distance if net not in held), key=lambda net: (distance[net], net))
    for net in nets[1:]:
        if net in netlist.ports:
            raise BranchError(f"{netlist.name} {arc.name}: internal channel net {net} of the stage driving "
                              f"{arc.output} is a port of the cell; it has no level for the arc")
    solved = {n for d in netlist.devices for n in (d.drain, d.source)} - set(netlist.ports) - held
    order = {net: position for position, net in enumerate([arc.input] + nets)}

    groups = {}
    for device in devices:
        groups.setdefault((frozenset((device.drain, device.source)), device.gate), []).append(device)

    branches = []
    for (ends, gate), members in groups.items():
        names = ", ".join(d.name for d in members)
        if gate in levels:
            axes = []
        elif gate == arc.input or gate in solved or gate in nets:
            axes = [gate]
        else:
            raise BranchError(f"{netlist.name} {arc.name}: gate {gate} of {names} is not the input, a side pin, "
                              f"a rail or an internal node")
        channel = tuple(sorted(ends, key=lambda net: (order.get(net, len(order)), net)))
        if len(channel) == 1:
            channel = channel * 2
        for net in channel:
            if net not in levels and net not in axes:
                axes.append(net)
        for device in members:
            if device.bulk not in levels:
                raise BranchError(f"{netlist.name} {arc.name}: body {device.bulk} of {device.name} is not a rail")
        if len(axes) > AXIS_LIMIT:
            raise BranchError(f"{netlist.name} {arc.name}: branch {names} varies over {len(axes)} nets "
                              f"{axes}; at most {AXIS_LIMIT}")
        terminals = {n for d in members for n in (d.drain, d.gate, d.source, d.bulk)}
        fixed = tuple(sorted((net, levels[net]) for net in terminals if net not in axes))
        branches.append(Branch(tuple(members), channel, gate, tuple(axes), fixed))
    return sorted(branches, key=lambda b: tuple(order.get(n, len(order)) for n in b.channel) + (b.gate,))


def unique(branches):
    """One branch for each table key, in first-seen order."""
    kept = {}
    for branch in branches:
        kept.setdefault(branch.key, branch)
    return list(kept.values())
