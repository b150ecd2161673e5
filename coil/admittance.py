# ----------------------------------------------------------------------------
# admittance.py  -  two-port admittance by nodal analysis
# ----------------------------------------------------------------------------
import numpy as np
import skrf

from .netlist import NOMINAL_TEMPERATURE, NetlistError


def element_admittance(element, omega, temperature):
    """Branch admittance of one R, L or C over the angular frequencies."""
    value = element.value_at(temperature)
    if element.kind == "r":
        return np.full(omega.shape, 1.0 / value, dtype=complex)
    if element.kind == "l":
        return 1.0 / (1j * omega * value)
    if element.kind == "c":
        return 1j * omega * value
    raise NetlistError(f"element '{element.name}' is not an R, L or C")


def admittance(subcircuit, frequency, temperature=NOMINAL_TEMPERATURE):
    """Y matrix (points, 2, 2) between the two ports, reference grounded.

    The full nodal matrix is built over every node but the reference, and
    the inner nodes are eliminated (Kron reduction):
        Y = Ypp - Ypi Yii^-1 Yip
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or np.any(frequency <= 0):
        raise ValueError("frequencies must be a 1-D array of positive values")
    omega = 2 * np.pi * frequency

    # node order: ports first, then inner nodes
    reference = subcircuit.reference
    nodes = list(subcircuit.ports)
    for element in subcircuit.elements:
        for node in (element.node1, element.node2):
            if node != reference and node not in nodes:
                nodes.append(node)
    index = {node: i for i, node in enumerate(nodes)}

    # stamps
    full = np.zeros((len(frequency), len(nodes), len(nodes)), dtype=complex)
    for element in subcircuit.elements:
        y = element_admittance(element, omega, temperature)
        a = index.get(element.node1)
        b = index.get(element.node2)
        if a is not None:
            full[:, a, a] += y
        if b is not None:
            full[:, b, b] += y
        if a is not None and b is not None:
            full[:, a, b] -= y
            full[:, b, a] -= y

    # Kron reduction to the ports
    ports = slice(0, 2)
    inner = slice(2, len(nodes))
    y_pp = full[:, ports, ports]
    if len(nodes) == 2:
        return y_pp
    y_pi = full[:, ports, inner]
    y_ip = full[:, inner, ports]
    y_ii = full[:, inner, inner]
    return y_pp - y_pi @ np.linalg.solve(y_ii, y_ip)


def network(frequency, y, name="coil"):
    """scikit-rf Network from a Y matrix over frequency."""
    y = np.asarray(y)
    if y.ndim != 3 or y.shape[1:] != (2, 2):
        raise ValueError(f"expected a 2-port Y matrix (points, 2, 2), got shape {y.shape}")
    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    return skrf.Network(frequency=grid, y=y, name=name)


def check_ports(coil_network, tolerance=1e-9):
    """A coil must be a 2-port that is reciprocal, symmetric and passive."""
    if coil_network.nports != 2:
        raise ValueError(f"{coil_network.name}: {coil_network.nports} ports, expected 2")
    failures = []
    if not coil_network.is_reciprocal(tol=tolerance):
        failures.append("not reciprocal")
    if not coil_network.is_symmetric(tol=tolerance):
        failures.append("not symmetric")
    if not coil_network.is_passive(tol=tolerance):
        failures.append("not passive")
    if failures:
        raise ValueError(f"{coil_network.name}: " + ", ".join(failures))
