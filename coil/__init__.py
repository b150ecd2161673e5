# ----------------------------------------------------------------------------
# __init__.py  -  spiral coil network and its figures
# ----------------------------------------------------------------------------
from .admittance import admittance, check_ports, network
from .figures import Figures, differential, figures, quality
from .netlist import Element, NetlistError, Subcircuit, read_subcircuit, spiral
from .ngspice import SimulationError, simulate

__all__ = [
    "Element", "Figures", "NetlistError", "SimulationError", "Subcircuit",
    "admittance", "check_ports", "differential", "figures", "network",
    "quality", "read_subcircuit", "simulate", "spiral",
]
