"""Static drop on a supply drawn as straight metal segments: nodal analysis of their resistances."""
import numpy as np


class RailError(ValueError):
    pass


def potentials(segments, sinks, grounds, sheet_ohm):
    """Potential of every node above the grounded ones, in volts.

    segments lists (node, node, length, width) in one unit, sinks maps a node to the current in
    amperes that leaves the network there, grounds names the nodes held at 0 V (the pins), and
    sheet_ohm is the metal's sheet resistance.
    """
    if sheet_ohm <= 0:
        raise RailError(f"sheet resistance {sheet_ohm} is not positive")
    if not grounds:
        raise RailError("no grounded node")
    nodes = {}
    for a, b, length, width in segments:
        if length <= 0 or width <= 0:
            raise RailError(f"segment {a} to {b} has length {length} and width {width}")
        if a == b:
            raise RailError(f"segment from {a} to itself")
        for node in (a, b):
            nodes.setdefault(node, len(nodes))
    for node in list(sinks) + list(grounds):
        if node not in nodes:
            raise RailError(f"node {node} is on no segment")

    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, length, width in segments:
        g = width / (sheet_ohm * length)
        i, j = nodes[a], nodes[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    current = np.zeros(len(nodes))
    for node, amps in sinks.items():
        current[nodes[node]] += amps

    # sinks draw current out, so each node sits above ground by G^-1 I
    free = [k for node, k in nodes.items() if node not in grounds]
    voltage = np.zeros(len(nodes))
    if free:
        matrix = conductance[np.ix_(free, free)]
        if np.linalg.matrix_rank(matrix) < len(free):
            raise RailError("a node reaches no grounded node")
        voltage[free] = np.linalg.solve(matrix, current[free])
    return {node: float(voltage[k]) for node, k in nodes.items()}


def spread(values):
    """Largest difference between any two of the values, and the pair (low, high) by index."""
    values = list(values)
    if len(values) < 2:
        raise RailError("a spread needs two values at least")
    low = min(range(len(values)), key=values.__getitem__)
    high = max(range(len(values)), key=values.__getitem__)
    return values[high] - values[low], (low, high)
