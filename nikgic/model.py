import math

import numpy as np
from numpy.polynomial import Polynomial

CLOCK_HZ = 32e3
BILINEAR_ELEMENTS = ("y1", "y4", "g3", "g4")
ELEMENTS = (*BILINEAR_ELEMENTS, "bank1", "bank2", "q1", "q2")
OFFSETS = ("offset_a", "offset_b", "vcm_error")


def conductance(switched_capacitance):
    """A bilinear element moves charge at both phases, so R = T/(2 Cr) with T = 1/(2 fs)."""
    return 4 * switched_capacitance * CLOCK_HZ


def warped(f0_hz):
    """The bilinear transform at a step of 1/(2 fs)."""
    return 2 * CLOCK_HZ / math.pi * math.atan(math.pi * f0_hz / (2 * CLOCK_HZ))


def checked(elements):
    missing = [name for name in ELEMENTS if name not in elements]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    for name in ELEMENTS:
        if not elements[name] > 0 or not math.isfinite(elements[name]):
            raise ValueError(f"{name} is {elements[name]}, not a capacitance")
    for name in OFFSETS:
        if not math.isfinite(elements.get(name, 0.0)):
            raise ValueError(f"{name} is {elements[name]}")
    return elements


def bandpass(elements):
    """Admittances y1 to y8 in bandpass at the loaded f0 and q codes.

    elements holds the switched capacitance of each bilinear element (y1, y4, g3, g4), each bank's
    capacitance (bank1, bank2) and each q half's switched capacitance (q1, q2), in farads.
    """
    s = Polynomial([0, 1])
    gq = conductance(elements["q1"] + elements["q2"])
    return {
        "y1": Polynomial([conductance(elements["y1"])]),
        "y2": Polynomial([conductance(elements["g3"])]),
        "y3": elements["bank1"] * s,
        "y4": Polynomial([conductance(elements["y4"])]),
        "y5": Polynomial([0.0]),
        "y6": Polynomial([conductance(elements["g4"])]),
        "y7": Polynomial([gq]),
        "y8": elements["bank2"] * s,
    }


def nodal(y, offset_a=0.0, offset_b=0.0, vcm_error=0.0, vin=0.0):
    """Nodal equations of a, b and c in the unknowns b, vA and vB, with both otas ideal.

    Each ota holds its inputs apart by its offset (inn - inp, as a follower's output error),
    so a = b - offset_a and c = b + offset_b. Levels are taken from vdd/2, and y6 and y8 return
    to the vcm buffer's output.
    """
    ya = y["y1"] + y["y7"] + y["y8"]
    yc = y["y2"] + y["y5"] + y["y6"]
    matrix = [
        [ya, -y["y1"], Polynomial([0.0])],
        [y["y3"] + y["y4"], -y["y3"], -y["y4"]],
        [yc, Polynomial([0.0]), -y["y2"]],
    ]
    right = [
        y["y7"] * vin + y["y8"] * vcm_error + ya * offset_a,
        Polynomial([0.0]),
        y["y5"] * vin + y["y6"] * vcm_error - yc * offset_b,
    ]
    return matrix, right


def determinant(matrix):
    (a, b, c), (d, e, f), (g, h, i) = matrix
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


def ideal_f0(elements):
    """f0 and Q of the ideal network, the warped f0, and the dc levels that the offsets set.

    The offsets and the vcm error enter only the right-hand side, so they move the levels of
    every node and leave the denominator, and with it f0 and Q, as they are.
    """
    elements = checked(elements)
    offsets = {name: elements.get(name, 0.0) for name in OFFSETS}
    matrix, right = nodal(bandpass(elements), **offsets)

    denominator = determinant(matrix).trim()
    if denominator.degree() != 2:
        raise ValueError(f"the denominator is of degree {denominator.degree()}, not a biquad")
    constant, linear, square = map(float, denominator.coef)
    omega = math.sqrt(constant / square)
    f0_hz = omega / (2 * math.pi)
    q = math.sqrt(constant * square) / linear

    at_dc = np.array([[entry(0.0) for entry in row] for row in matrix])
    b, va, vb = np.linalg.solve(at_dc, [entry(0.0) for entry in right])
    levels = {"a": b - offsets["offset_a"], "b": b, "c": b + offsets["offset_b"], "va": va, "vb": vb}
    levels = {node: float(level) for node, level in levels.items()}
    return {"f0_hz": f0_hz, "q": q, "f0_warped_hz": warped(f0_hz), "levels": levels}
