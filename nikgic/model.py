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


# charge balance of the switched network

HALF_PERIOD = 0.5 / CLOCK_HZ
BOLTZMANN = 1.380649e-23
TOPOLOGIES = ("notch", "highpass", "bandpass", "lowpass")
NODES = ("a", "b", "c", "va", "vb", "vcm")
FLOATING = ("a", "b", "c")
COLUMNS = (*NODES, "input")
COLUMN = {name: index for index, name in enumerate(COLUMNS)}
GROUND = "0"
OTAS = {"va": ("a", "b"), "vb": ("b", "c")}

# where g3, g4, bank 2 and the q halves go in each topology, as the routing switches set them
ROUTES = {
    "notch": {"g3": ("c", "vb"), "g4": "input", "bank2": ("a", "input"), "q1": "input", "q2": "vcm"},
    "highpass": {"g3": ("c", "vb"), "g4": "vcm", "bank2": ("a", "input"), "q1": "vcm", "q2": "vcm"},
    "bandpass": {"g3": ("c", "vb"), "g4": "vcm", "bank2": ("a", "vcm"), "q1": "input", "q2": "input"},
    "lowpass": {"g3": ("a", "vcm"), "g4": "input", "bank2": ("c", "vb"), "q1": "va", "q2": "va"},
}
RESPONSE_NODE = {"notch": "vb", "highpass": "vb", "bandpass": "vb", "lowpass": "va"}


def design_f0(f0_code):
    return warped(CLOCK_HZ / (16 * f0_code))


def design_q(q_code):
    return 8 / (q_code + 1)


def switched(name, cells, plates, x, y):
    """A bilinear element: its plates change places at every phase, and each plate carries half the
    parasitic to ground."""
    return [
        (name, cells, (x, y), (y, x)),
        (f"{name} top", plates / 2, (x, GROUND), (y, GROUND)),
        (f"{name} bottom", plates / 2, (y, GROUND), (x, GROUND)),
    ]


def fixed(name, capacitance, x, y=GROUND):
    return [(name, capacitance, (x, y), (x, y))]


def network(values, topology):
    """Every capacitor of the core in one setting, as its name, its value and its plates' nodes in
    each phase. values holds the unit cells of each bilinear element (y1, y4, g3, g4) with their
    plate parasitics (y1_plates and so on), the effective q halves (q1, q2), the banks at the loaded
    code, the lowpass trim, cn, the node strays and the capacitance on vcm, in farads."""
    if topology not in ROUTES:
        raise ValueError(f"unknown topology '{topology}'")
    route = ROUTES[topology]
    lowpass = topology == "lowpass"
    q_node = "b" if lowpass else "a"
    parts = [
        *switched("y1", values["y1"], values["y1_plates"], "a", "va"),
        *switched("y4", values["y4"], values["y4_plates"], "b", "vb"),
        *switched("g3", values["g3"], values["g3_plates"], *route["g3"]),
        *switched("g4", values["g4"], values["g4_plates"], "c", route["g4"]),
        *switched("q1", values["q1"], 0.0, q_node, route["q1"]),
        *switched("q2", values["q2"], 0.0, q_node, route["q2"]),
        *fixed("bank1", values["bank1"], "b", "va"),
        *fixed("bank2", values["bank2"], *route["bank2"]),
        *fixed("stray a", values["stray_a"], "a"),
        *fixed("stray b", values["stray_b"], "b"),
        *fixed("stray c", values["stray_c"], "c"),
        *fixed("vcm", values["vcm_capacitance"], "vcm"),
    ]
    if lowpass:
        parts += fixed("trim", values["trim"], "b", "va")
    else:
        parts += fixed("cn4", values["cn"], "b", "vb") + fixed("cn2", values["cn"], "c", "vb")
    return parts


def charge_rows(capacitors, new, old, floating):
    """Charge on each floating node in phase new, and the charge that the same plates held at the
    end of phase old, each as a row over COLUMNS. A floating node keeps its charge when the switches
    change, so the two rows are equal."""
    index = {node: row for row, node in enumerate(floating)}
    held_new = np.zeros((len(floating), len(COLUMNS)))
    held_old = np.zeros((len(floating), len(COLUMNS)))
    for _, capacitance, *phases in capacitors:
        for plate in (0, 1):
            node = phases[new][plate]
            if node not in index:
                continue
            for rows, phase in ((held_new, new), (held_old, old)):
                own, other = phases[phase][plate], phases[phase][1 - plate]
                if own != GROUND:
                    rows[index[node], COLUMN[own]] += capacitance
                if other != GROUND:
                    rows[index[node], COLUMN[other]] -= capacitance
    return held_new, held_old


def ota_rows(dynamics, settling):
    """Each ota as out = (1 - settling) A (in+ - in- - input offset) + settling out_old, in the unknowns
    and in the known basis (old nodes, old input, new input, one)."""
    unknown = np.zeros((2, len(NODES)))
    known = np.zeros((2, len(NODES) + 3))
    for row, (output, (plus, minus)) in enumerate(OTAS.items()):
        gain = (1 - settling) * dynamics[f"gain_{output}"]
        unknown[row, COLUMN[output]] = 1
        unknown[row, COLUMN[plus]] -= gain
        unknown[row, COLUMN[minus]] += gain
        known[row, -1] = -gain * dynamics[f"offset_{output}"]
        known[row, COLUMN[output]] = settling
    return unknown, known


def phase_rows(capacitors, new):
    """Charge rows of phase new: the floating nodes and vcm as the switches change, then the floating
    nodes alone while vcm relaxes."""
    held_new, held_old = charge_rows(capacitors, new, 1 - new, (*FLOATING, "vcm"))
    held = charge_rows(capacitors, new, new, FLOATING)[0][:, :len(NODES)]
    return held_new, held_old, held


def vcm_relaxation(dynamics):
    """Share of vcm's step that is left at the end of a half period."""
    return math.exp(-dynamics["vcm_conductance"] * HALF_PERIOD / dynamics["vcm_total"])


def phase_map(capacitors, dynamics, new):
    """The node levels at the end of phase new as an affine map of those at the end of the other
    phase: a 6 by 9 matrix over (a, b, c, va, vb, vcm, old input, new input, one).

    The switches close and the charge shares at once, with vcm held by its capacitance and the otas
    settling to within their settling error. vcm's buffer then draws vcm back towards its own level
    through its output conductance for the rest of the half period, and the floating nodes follow."""
    size = len(NODES)
    held_new, held_old, held = phase_rows(capacitors, new)
    unknown = np.zeros((size, size))
    known = np.zeros((size, size + 3))
    unknown[:4] = held_new[:, :size]
    known[:4, :size] = held_old[:, :size]
    known[:4, size] = held_old[:, COLUMN["input"]]
    known[:4, size + 1] = -held_new[:, COLUMN["input"]]
    unknown[4:], known[4:] = ota_rows(dynamics, dynamics["settling"])
    shared = np.linalg.solve(unknown, known)

    relaxed = vcm_relaxation(dynamics)
    unknown = np.zeros((size, size))
    known = np.zeros((size, size + 3))
    unknown[:3] = held
    known[:3] = held @ shared
    unknown[3:5], known[3:5] = ota_rows(dynamics, 0.0)
    unknown[5, COLUMN["vcm"]] = 1
    known[5] = relaxed * shared[COLUMN["vcm"]]
    known[5, -1] += (1 - relaxed) * dynamics["vcm_error"]
    return np.linalg.solve(unknown, known)


def period_map(values, dynamics, topology):
    """Phase 1 then phase 2, as the affine maps of each phase."""
    capacitors = network(values, topology)
    return [phase_map(capacitors, dynamics, new) for new in (0, 1)]


def one_period(maps):
    """The linear part of one clock period, and the columns of the input at the half period before
    it, at its first half and at its second half."""
    size = len(NODES)
    first, second = maps
    state = second[:, :size] @ first[:, :size]
    before = second[:, :size] @ first[:, size]
    first_half = second[:, :size] @ first[:, size + 1] + second[:, size]
    second_half = second[:, size + 1]
    return state, (before, first_half, second_half)


def eigenvalues(values, dynamics, topology):
    return np.linalg.eigvals(one_period(period_map(values, dynamics, topology))[0])


def poles(values, dynamics, topology, f0_nominal):
    """f0 and Q of the pole pair of the one-period map that lies nearest the nominal f0."""
    found = []
    for z in eigenvalues(values, dynamics, topology):
        if z.imag <= 0:
            continue
        s = np.log(z) * CLOCK_HZ
        found.append((abs(s) / (2 * math.pi), abs(s) / (-2 * s.real) if s.real < 0 else math.inf))
    if not found:
        raise ValueError("the one-period map has no complex pole pair")
    return min(found, key=lambda pair: abs(math.log(pair[0] / f0_nominal)))


def reset_state(dynamics):
    """Levels at release: a at vcm, each ota a follower, every capacitor discharged."""
    vcm = dynamics["vcm_error"]
    b = vcm - dynamics["offset_va"]
    c = b - dynamics["offset_vb"]
    return np.array([vcm, b, c, b, c, vcm])


def step_response(values, dynamics, topology, step, halves):
    """The level of every node at the end of each half period after the input moves from vcm to
    step at the release, over the given number of half periods."""
    maps = period_map(values, dynamics, topology)
    size = len(NODES)
    state = reset_state(dynamics)
    before = dynamics["vcm_error"]
    levels = np.empty((halves, size))
    for index in range(halves):
        matrix = maps[index % 2]
        state = matrix[:, :size] @ state + matrix[:, size] * before + matrix[:, size + 1] * step + matrix[:, size + 2]
        before = step
        levels[index] = state
    return levels


def staircase(levels):
    """A record as the test bus holds it: each half period's level from its start to its end."""
    starts = np.arange(len(levels)) * HALF_PERIOD
    time = np.column_stack([starts, starts + 0.98 * HALF_PERIOD]).ravel()
    return time, np.repeat(levels, 2)


def frequency_response(values, dynamics, topology, frequencies, node=None):
    """Output (or the given node) over input at each frequency, taken once a period in the steady state."""
    state, (before, first_half, second_half) = one_period(period_map(values, dynamics, topology))
    output = COLUMN[node or RESPONSE_NODE[topology]]
    identity = np.eye(len(NODES))
    response = []
    for frequency in frequencies:
        # the input is taken at every half period, w apart
        w = np.exp(1j * math.pi * frequency / CLOCK_HZ)
        drive = before / w + first_half + second_half * w
        response.append(np.linalg.solve(identity - state / w**2, drive)[output])
    return np.array(response)


# noise of the network averaged over a period

def averaged(capacitors):
    """The network as a continuous one: a capacitor that stays put is a capacitance, one whose plates
    change places moves 4 C fs, and a plate parasitic that moves between two nodes moves C fs."""
    conductances, capacitances = [], []
    for name, capacitance, (x, y), (x_next, y_next) in capacitors:
        if (x, y) == (x_next, y_next):
            capacitances.append((name, capacitance, x, y))
        elif (x, y) == (y_next, x_next):
            conductances.append((name, 4 * CLOCK_HZ * capacitance, x, y))
        elif y == y_next == GROUND:
            conductances.append((name, CLOCK_HZ * capacitance, x, x_next))
        else:
            raise ValueError(f"{name} moves in a way that the averaged network does not hold")
    return conductances, capacitances


def nodal_matrix(conductances, capacitances, dynamics, frequency):
    """Kirchhoff's law at a, b, c and vcm and each ota's gain, with the input at ground."""
    s = 2j * math.pi * frequency
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    rows = {node: COLUMN[node] for node in (*FLOATING, "vcm")}
    for _, admittance, x, y in [*conductances, *((name, s * value, x, y) for name, value, x, y in capacitances)]:
        for own, other in ((x, y), (y, x)):
            if own in rows:
                matrix[rows[own], COLUMN[own]] += admittance
                if other in COLUMN and other != "input":
                    matrix[rows[own], COLUMN[other]] -= admittance
    matrix[COLUMN["vcm"], COLUMN["vcm"]] += dynamics["vcm_conductance"]
    for output, (plus, minus) in OTAS.items():
        gain = dynamics[f"gain_{output}"]
        matrix[COLUMN[output], COLUMN[output]] = 1
        matrix[COLUMN[output], COLUMN[plus]] = -gain
        matrix[COLUMN[output], COLUMN[minus]] = gain
    return matrix


def input_column(conductances, capacitances, frequency):
    """Current that a unit input drives into each node."""
    s = 2j * math.pi * frequency
    column = np.zeros(len(NODES), dtype=complex)
    for _, admittance, x, y in [*conductances, *((name, s * value, x, y) for name, value, x, y in capacitances)]:
        for own, other in ((x, y), (y, x)):
            if other == "input" and own in (*FLOATING, "vcm"):
                column[COLUMN[own]] += admittance
    return column


def input_noise(values, dynamics, topology, frequencies, densities, temperature):
    """Input-referred noise density at each frequency, and the share of each source.

    densities holds callables of frequency: ota (input-referred, each ota) and vcm (the buffer's
    open-circuit output). Each switched element is taken as the resistor that it stands for, whose
    sampled kT/C noise has the density 4kT/R below the clock rate."""
    conductances, capacitances = averaged(network(values, topology))
    output = COLUMN[RESPONSE_NODE[topology]]
    total = np.zeros(len(frequencies))
    shares = {}
    for index, frequency in enumerate(frequencies):
        matrix = nodal_matrix(conductances, capacitances, dynamics, frequency)
        signal = np.linalg.solve(matrix, input_column(conductances, capacitances, frequency))[output]
        sources = {}
        for name, conductance, x, y in conductances:
            injection = np.zeros(len(NODES), dtype=complex)
            for node, sign in ((x, 1), (y, -1)):
                if node in (*FLOATING, "vcm"):
                    injection[COLUMN[node]] += sign
            gain = np.linalg.solve(matrix, injection)[output]
            key = name.split()[0]
            sources[key] = sources.get(key, 0.0) + abs(gain) ** 2 * 4 * BOLTZMANN * temperature * conductance
        for output_node in OTAS:
            injection = np.zeros(len(NODES), dtype=complex)
            injection[COLUMN[output_node]] = dynamics[f"gain_{output_node}"]
            sources[f"ota {output_node}"] = abs(np.linalg.solve(matrix, injection)[output]) ** 2 * densities["ota"](frequency)
        injection = np.zeros(len(NODES), dtype=complex)
        injection[COLUMN["vcm"]] = dynamics["vcm_conductance"] + 2j * math.pi * frequency * values["vcm_capacitance"]
        sources["vcm"] = abs(np.linalg.solve(matrix, injection)[output]) ** 2 * densities["vcm"](frequency)
        for key, density in sources.items():
            referred = density / abs(signal) ** 2
            shares.setdefault(key, np.zeros(len(frequencies)))[index] = referred
            total[index] += referred
    return total, shares


def band_rms(frequencies, density):
    return math.sqrt(float(np.trapezoid(density, frequencies)))


# large-signal response

def inverse_transfer(output_levels, input_levels):
    """The ota's differential input at each output level, from its dc sweep, and its slope."""
    output_levels = np.asarray(output_levels)
    input_levels = np.asarray(input_levels)
    slope = np.gradient(input_levels, output_levels)

    def level(out):
        inside = np.interp(out, output_levels, input_levels)
        below = input_levels[0] + slope[0] * (out - output_levels[0])
        above = input_levels[-1] + slope[-1] * (out - output_levels[-1])
        return np.where(out < output_levels[0], below, np.where(out > output_levels[-1], above, inside))

    def derivative(out):
        return np.interp(out, output_levels, slope)

    return level, derivative


def large_signal_phase(rows, dynamics, transfer, state, input_old, input_new, iterations=50):
    """phase_map with each ota's dc transfer in place of its gain, by Newton's method, from the rows
    that phase_rows gives for the phase."""
    level, derivative = transfer
    size = len(NODES)
    held_new, held_old, held = rows

    def solve(charges, right, guess, vcm=None):
        levels = guess.copy()
        count = len(charges)
        for _ in range(iterations):
            residual = np.empty(size)
            jacobian = np.zeros((size, size))
            residual[:count] = charges @ levels - right
            jacobian[:count] = charges
            for row, (output, (plus, minus)) in enumerate(OTAS.items(), start=count):
                out = levels[COLUMN[output]]
                residual[row] = levels[COLUMN[plus]] - levels[COLUMN[minus]] - level(out)
                jacobian[row, COLUMN[plus]] = 1
                jacobian[row, COLUMN[minus]] = -1
                jacobian[row, COLUMN[output]] = -derivative(out)
            if vcm is not None:
                residual[5] = levels[COLUMN["vcm"]] - vcm
                jacobian[5, COLUMN["vcm"]] = 1
            step = np.linalg.solve(jacobian, -residual)
            levels += step
            if np.max(np.abs(step)) < 1e-12:
                return levels
        raise ValueError("the large-signal phase did not converge")

    right = held_old @ np.append(state, input_old) - held_new[:, COLUMN["input"]] * input_new
    shared = solve(held_new[:, :size], right, state)
    vcm = dynamics["vcm_error"] + vcm_relaxation(dynamics) * (shared[COLUMN["vcm"]] - dynamics["vcm_error"])
    return solve(held, held @ shared, shared, vcm)


def harmonic_distortion(values, dynamics, topology, transfer, amplitude, tone_halves=256, periods=10, kept=4, harmonics=9):
    """THD of the output in the steady state for a tone of tone_halves half periods, in dB."""
    capacitors = network(values, topology)
    rows = [phase_rows(capacitors, new) for new in (0, 1)]
    state = reset_state(dynamics)
    before = dynamics["vcm_error"]
    output = COLUMN[RESPONSE_NODE[topology]]
    record = []
    for index in range(tone_halves * periods):
        level = dynamics["vcm_error"] + amplitude * math.sin(2 * math.pi * (index + 1) / tone_halves)
        state = large_signal_phase(rows[index % 2], dynamics, transfer, state, before, level)
        before = level
        record.append(state[output])
    # whole periods of the tone and of the clock, so no window is needed
    spectrum = np.abs(np.fft.rfft(record[-tone_halves * kept:]))
    fundamental = spectrum[kept]
    distortion = [spectrum[kept * order] for order in range(2, harmonics + 2) if kept * order < len(spectrum)]
    return 10 * math.log10(sum(part**2 for part in distortion) / fundamental**2)
