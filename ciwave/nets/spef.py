import re
import time

SPECIAL = re.compile(r"([^A-Za-z0-9_\[\]])")
T_UNIT, C_UNIT = 1e-12, 1e-15


def escape(name):
    """Backslash every character that SPEF keeps for its own syntax."""
    return SPECIAL.sub(r"\\\1", name)


def verilog_name(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def instance_name(prefix, instance):
    return f"{prefix}{instance}"


def header(design):
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y", time.gmtime())}"',
        '*VENDOR "ciwave"',
        '*PROGRAM "ciwave nets"',
        '*VERSION "0.1.0"',
        '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]


def _pin(prefix, pin):
    return f"{escape(instance_name(prefix, pin.instance))}:{escape(pin.pin)}"


def _node_names(net, prefix):
    names = {pin.node: _pin(prefix, pin) for pin in net.pins}
    count = 0
    for node in net.nodes:
        if node not in names:
            count += 1
            names[node] = f"{escape(net.name)}:{count}"
    return names


def detailed(items, design, prefix=lambda net: ""):
    """Every net as *D_NET with its full RC."""
    lines = header(design)
    for item in items:
        net = item.net
        names = _node_names(net, prefix(net))
        lines.append(f"*D_NET {escape(net.name)} {net.total_capacitance / C_UNIT:.6g}")
        lines.append("*CONN")
        for pin in net.pins:
            direction = "O" if pin.role == "driver" else "I"
            lines.append(f"*I {names[pin.node]} {direction} *D {pin.cell}")
        lines.append("*CAP")
        for k, (node, value) in enumerate(net.capacitors, 1):
            lines.append(f"{k} {names[node]} {value / C_UNIT:.6g}")
        lines.append("*RES")
        for k, (a, b, value) in enumerate(net.resistors, 1):
            lines.append(f"{k} {names[a]} {names[b]} {value:.6g}")
        lines += ["*END", ""]
    return "\n".join(lines)


def reduced(items, design, prefix=lambda net: ""):
    """Every net as *R_NET with the pi at the driver and the Elmore delay to each load."""
    lines = header(design)
    for item in items:
        net, pi = item.net, item.pi
        lines.append(f"*R_NET {escape(net.name)} {net.total_capacitance / C_UNIT:.6g}")
        lines.append(f"*DRIVER {_pin(prefix(net), net.driver)}")
        lines.append(f"*CELL {net.driver.cell}")
        lines.append(f"*C2_R1_C1 {pi.c_far / C_UNIT:.6g} {pi.resistance:.6g} {pi.c_near / C_UNIT:.6g}")
        lines.append("*LOADS")
        for pin, elmore in zip(net.loads, pi.elmore):
            lines.append(f"*RC {_pin(prefix(net), pin)} {elmore / T_UNIT:.6g}")
        lines += ["*END", ""]
    return "\n".join(lines)


def verilog(items, module, prefix=lambda net: ""):
    """One module with each net's cells, an instance shared by nets joined once."""
    wires = []
    instances = {}
    for item in items:
        net = item.net
        wires.append(net.name)
        for pin in net.pins:
            name = instance_name(prefix(net), pin.instance)
            cell, pins = instances.setdefault(name, (pin.cell, {}))
            if cell != pin.cell:
                raise ValueError(f"instance {name} is {cell} in one net and {pin.cell} in net {net.name}")
            if pin.pin in pins and pins[pin.pin] != net.name:
                raise ValueError(f"pin {name}/{pin.pin} is on nets {pins[pin.pin]} and {net.name}")
            pins[pin.pin] = net.name

    lines = [f"module {module} ();"]
    lines += [f"  wire {verilog_name(wire)};" for wire in wires]
    for name, (cell, pins) in instances.items():
        connections = ", ".join(f".{pin}({verilog_name(wire)})" for pin, wire in pins.items())
        lines.append(f"  {cell} {verilog_name(name)} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)
