import numpy as np

# Each state of a realised PRIMA model is a node with this capacitance to ground,
# so that its volts stay of the order of the net's.
STATE_CAPACITANCE = 1e-15


class RealiseError(Exception):
    pass


def prima_subckt(name, load, ports):
    """A LinearLoad from PRIMA as a SPICE subcircuit on the net's ports, driver first.

    States z = T w with T = Q L^-1/2 sqrt(c0), where C = Q L Q' and c0 is
    STATE_CAPACITANCE, keep congruence: c0 w' + T'GT w + T'g_in v = (OT)' i
    at the states, the driver draws c_dd v' + g_dd v + (T'g_in) . w, and each
    load sits at (OT) w behind a zero-volt source that senses its current i.
    """
    if load.c_in.any() or load.c_out.any() or np.any(load.feed != 0.0):
        raise RealiseError(f"net {name}: the model couples the driver node by capacitance or feed-through")
    if len(ports) != 1 + len(load.outputs):
        raise RealiseError(f"net {name}: {len(ports)} ports for a model of {len(load.outputs)} loads")
    eigenvalues, vectors = np.linalg.eigh(load.C)
    if not (eigenvalues > 0.0).all():
        raise RealiseError(f"net {name}: the reduced capacitance matrix is not positive definite")
    T = vectors / np.sqrt(eigenvalues) * np.sqrt(STATE_CAPACITANCE)
    coupling = T.T @ load.G @ T
    driver = T.T @ load.g_in
    outputs = load.outputs @ T

    driver_port, loads = ports[0], ports[1:]
    states = [f"w{k}" for k in range(len(T))]
    lines = [f".subckt {name} {' '.join(ports)}"]

    # Driver node
    lines.append(f"c_dd {driver_port} 0 {load.c_dd:.9g}")
    if load.g_dd > 0.0:
        lines.append(f"r_dd {driver_port} 0 {1.0 / load.g_dd:.9g}")
    lines += [f"g_d{k} {driver_port} 0 {state} 0 {value:.9g}" for k, (state, value) in enumerate(zip(states, driver))]

    # States
    for i, state in enumerate(states):
        lines.append(f"c_{state} {state} 0 {STATE_CAPACITANCE:.9g}")
        lines.append(f"g_{state}_d {state} 0 {driver_port} 0 {driver[i]:.9g}")
        lines += [f"g_{state}_{j} {state} 0 {other} 0 {coupling[i, j]:.9g}"
                  for j, other in enumerate(states) if coupling[i, j] != 0.0]

    # Loads
    for j, port in enumerate(loads):
        terms = " + ".join(f"({outputs[j, k]:.9g})*v({state})" for k, state in enumerate(states))
        lines.append(f"v_sense{j} {port} x{j} 0")
        lines.append(f"b_load{j} x{j} 0 v = {terms}")
        lines += [f"f_{state}_{j} 0 {state} v_sense{j} {outputs[j, i]:.9g}" for i, state in enumerate(states)]
    lines.append(".ends")
    return "\n".join(lines)


def pi_subckt(name, pi, ports):
    """The pi at the driver, and each load behind a follower through one pole at its Elmore delay.

    The followers draw nothing, so the receivers' charge reaches the driver
    only as the pin capacitances that the pi was reduced with.
    """
    if len(ports) != 1 + len(pi.elmore):
        raise RealiseError(f"net {name}: {len(ports)} ports for a pi of {len(pi.elmore)} loads")
    driver_port, loads = ports[0], ports[1:]
    lines = [f".subckt {name} {' '.join(ports)}",
             f"c_near {driver_port} 0 {pi.c_near:.9g}",
             f"r_pi {driver_port} far {pi.resistance:.9g}",
             f"c_far far 0 {pi.c_far:.9g}"]
    for j, (port, elmore) in enumerate(zip(loads, pi.elmore)):
        lines += [f"e_in{j} in{j} 0 {driver_port} 0 1",
                  f"r_pole{j} in{j} pole{j} 1000",
                  f"c_pole{j} pole{j} 0 {elmore / 1000.0:.9g}",
                  f"e_out{j} {port} 0 pole{j} 0 1"]
    lines.append(".ends")
    return "\n".join(lines)
