import math
from dataclasses import dataclass

import numpy as np

# supply and bias nets are AC ground in every network here
GROUND = "0"

# The largest relative difference between the decomposed and the directly solved response. On the
# core's networks the two agree to about 1e-12 up to 1 MHz and 1e-9 at 100 MHz, and above 1 GHz,
# where the terms of the sum cancel, they differ by up to 2e-4 at 10 GHz. Every figure is read
# below about 200 MHz, so only a decomposition that is wrong outright is solved again.
RESPONSE_TOLERANCE = 1e-3

# frequencies at which the decomposed response is held against direct solves, near where the
# unity-gain frequency and the boost doublets are read
PROBES_HZ = (1e6, 1e8)


class NetworkError(ValueError):
    pass


class Network:
    """A linear AC network of conductances, capacitances and voltage-controlled current sources.

    With cases, it is that many networks of one structure solved together, and every value is an
    array with an element per case, or a number that all cases share.
    """

    def __init__(self, cases=None):
        if cases is not None and cases < 1:
            raise NetworkError(f"a batch of networks holds at least one case, got {cases!r}")
        self.cases = cases
        self.nodes = {}
        self.conductances = []
        self.capacitances = []
        self.sources = []
        self.injections = {}

    def _index(self, node):
        # ground takes the row and column past the last node, which matrices drops
        if node == GROUND:
            return -1
        return self.nodes.setdefault(node, len(self.nodes))

    def _value(self, value, what=None):
        # a batch keeps a number that all cases share as it is, and matrices spreads it
        if isinstance(value, np.ndarray):
            if self.cases is None or value.shape != (self.cases,):
                raise NetworkError(f"a value of {value.shape} does not fit a batch of {self.cases} cases")
            if what is not None and not (value >= 0).all():
                raise NetworkError(f"{what} must not be negative, got {value!r}")
            return value
        found = float(value)
        if what is not None and not found >= 0:
            raise NetworkError(f"{what} must not be negative, got {value!r}")
        return found

    def conductance(self, a, b, value):
        self.conductances.append((self._index(a), self._index(b), self._value(value, f"conductance between {a} and {b}")))

    def capacitance(self, a, b, value):
        self.capacitances.append((self._index(a), self._index(b), self._value(value, f"capacitance between {a} and {b}")))

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) flowing from out_from to out_to."""
        self.sources.append(
            (self._index(out_from), self._index(out_to), self._index(control_plus), self._index(control_minus),
             self._value(value))
        )

    def mosfet(self, drain, gate, source, gm, gds, gmb=0.0, cgs=0.0, cgd=0.0):
        # the same small-signal form serves NMOS and PMOS, with the body at AC ground
        self.transconductance(drain, source, gate, source, gm)
        self.transconductance(drain, source, GROUND, source, gmb)
        self.conductance(drain, source, gds)
        self.capacitance(gate, source, cgs)
        self.capacitance(gate, drain, cgd)

    def inject(self, node, current):
        index = self._index(node)
        if index < 0:
            raise NetworkError("a current cannot be injected into ground")
        self.injections[index] = self.injections.get(index, 0.0) + current

    def matrices(self):
        """The conductance matrix, transconductances included, the capacitance matrix and the injected currents.

        A batch gives each with the case first: (cases, nodes, nodes) and (cases, nodes).
        """
        size = len(self.nodes)
        if not size:
            raise NetworkError("the network has no nodes")
        shape = (size + 1, size + 1) + (() if self.cases is None else (self.cases,))
        found = []
        for twoterminal, controlled in ((self.conductances, self.sources), (self.capacitances, [])):
            matrix = np.zeros(shape)
            rows, columns, slots, signs, values = self._stamps(twoterminal, controlled)
            if rows:
                if self.cases is None:
                    stacked = np.array(values)
                else:
                    stacked = np.array([value if isinstance(value, np.ndarray) else np.full(self.cases, value)
                                        for value in values])
                    signs = np.array(signs)[:, None]
                np.add.at(matrix, (rows, columns), stacked[slots] * signs)
            if self.cases is not None:
                matrix = np.moveaxis(matrix, -1, 0)
            found.append(np.ascontiguousarray(matrix[..., :size, :size]))
        vector = np.zeros(size)
        for index, current in self.injections.items():
            vector[index] = current
        if self.cases is not None:
            vector = np.broadcast_to(vector, (self.cases, size)).copy()
        return found[0], found[1], vector

    @staticmethod
    def _stamps(twoterminal, controlled):
        # each value enters four places, with the sign of each
        rows, columns, slots, signs, values = [], [], [], [], []
        for a, b, value in twoterminal:
            slot = len(values)
            values.append(value)
            rows += (a, b, a, b)
            columns += (a, b, b, a)
            slots += (slot, slot, slot, slot)
            signs += (1.0, 1.0, -1.0, -1.0)
        for out_from, out_to, plus, minus, value in controlled:
            slot = len(values)
            values.append(value)
            rows += (out_from, out_from, out_to, out_to)
            columns += (plus, minus, plus, minus)
            slots += (slot, slot, slot, slot)
            signs += (1.0, -1.0, -1.0, 1.0)
        return rows, columns, slots, np.array(signs), values

    def solve(self, frequencies_hz):
        """Every node's voltage over frequency, by a solve at each frequency."""
        if self.cases is not None:
            raise NetworkError("a batch of networks is solved by response")
        conductance, capacitance, vector = self.matrices()
        omega = 2 * math.pi * np.asarray(frequencies_hz, dtype=float)
        voltages = _direct(conductance, capacitance, vector, omega)
        return {node: voltages[:, index] for node, index in self.nodes.items()}

    def response(self, node, frequencies_hz):
        """The voltage of one node over frequency, from one eigen-decomposition of the network.

        With A = G^-1 C and y = G^-1 b, the node voltages are V (I + jwL)^-1 V^-1 y for A = V L V^-1,
        which costs one decomposition in place of a solve per frequency. The result is held against
        direct solves at PROBES_HZ, and a network whose decomposition misses them, such as
        one without a DC path or with a defective A, is solved directly at every frequency. A batch
        gives an array with a row per case.
        """
        if node not in self.nodes:
            raise NetworkError(f"the network has no node '{node}'")
        index = self.nodes[node]
        conductance, capacitance, vector = self.matrices()
        omega = 2 * math.pi * np.asarray(frequencies_hz, dtype=float)
        if self.cases is None:
            return _decomposed(conductance[None], capacitance[None], vector[None], omega, index)[0]
        return _decomposed(conductance, capacitance, vector, omega, index)


def _decomposed(conductance, capacitance, vector, omega, index):
    try:
        reduced = np.linalg.solve(conductance, np.concatenate((capacitance, vector[..., None]), axis=-1))
        eigenvalues, vectors = np.linalg.eig(reduced[..., :-1])
        weights = np.linalg.solve(vectors, reduced[..., -1:])[..., 0]
    except np.linalg.LinAlgError:
        return np.array([_direct(g, c, b, omega)[:, index] for g, c, b in zip(conductance, capacitance, vector)])
    terms = _scratch((len(eigenvalues), omega.size, eigenvalues.shape[-1]))
    np.multiply((1j * omega)[None, :, None], eigenvalues[:, None, :], out=terms)
    terms += 1.0
    np.reciprocal(terms, out=terms)
    terms *= (vectors[:, index, :] * weights)[:, None, :]
    found = terms.sum(axis=-1)

    # the check against direct solves near 1 MHz and 100 MHz, and a direct solve of each case that misses it
    probes = np.unique(np.searchsorted(omega, 2 * math.pi * np.array(PROBES_HZ)).clip(0, omega.size - 1))
    matrix = conductance[:, None] + 1j * omega[None, probes, None, None] * capacitance[:, None]
    right = np.broadcast_to(vector[:, None, :, None].astype(complex), matrix.shape[:-1] + (1,))
    try:
        direct = np.linalg.solve(matrix, right)[..., index, 0]
    except np.linalg.LinAlgError:
        direct = np.full((len(vector), probes.size), np.nan)
    for case in np.flatnonzero(~agrees(found[:, probes], direct)):
        found[case] = _direct(conductance[case], capacitance[case], vector[case], omega)[:, index]
    return found


def agrees(found, direct):
    """Whether each row of decomposed responses lies within RESPONSE_TOLERANCE of the direct solves."""
    return np.all(np.abs(found - direct) <= RESPONSE_TOLERANCE * np.abs(direct), axis=-1)


# One complex array, grown as needed, holds the terms of every decomposed batch. A batch of a
# hundred networks takes about 8 MB, and a new array of that size costs its pages' faults again.
_SCRATCH = [np.empty(0, dtype=complex)]


def _scratch(shape):
    size = math.prod(shape)
    if _SCRATCH[0].size < size:
        _SCRATCH[0] = np.empty(size, dtype=complex)
    return _SCRATCH[0][:size].reshape(shape)


def _direct(conductance, capacitance, vector, omega):
    matrix = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
    right = np.broadcast_to(vector.astype(complex), (omega.size, vector.size))
    try:
        return np.linalg.solve(matrix, right[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise NetworkError("the network is singular: a node has no path to ground") from None


@dataclass(frozen=True)
class LoopFigures:
    gain_db: float
    ugb_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    phase_crossover_hz: float


def loop_figures(frequencies_hz, response):
    """Gain, unity-gain frequency, phase margin and gain margin of an open-loop response."""
    found = loop_figures_many(frequencies_hz, np.asarray(response)[None])[0]
    if isinstance(found, NetworkError):
        raise found
    return found


def loop_figures_many(frequencies_hz, responses):
    """loop_figures of each row of responses, with its NetworkError in place of figures where it fails."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    responses = np.asarray(responses)
    if frequencies.size < 2 or responses.ndim != 2 or frequencies.size != responses.shape[1]:
        raise NetworkError("a response needs at least two frequencies, one value each")
    magnitudes = 20 * np.log10(np.abs(responses))
    phases = np.degrees(np.unwrap(np.angle(responses), axis=1))
    logarithms = np.log(frequencies)
    found = []
    for magnitude, phase in zip(magnitudes, phases):
        # a response that starts inverted is read against -180 degrees
        if abs(phase[0]) > 90:
            phase = phase - 180 * round(phase[0] / 180)
        gain_db = float(magnitude[0])
        below = np.flatnonzero(magnitude < 0)
        if gain_db <= 0 or not below.size:
            found.append(NetworkError(f"the response never crosses 0 dB between {frequencies[0]:g} and "
                                      f"{frequencies[-1]:g} Hz"))
            continue
        ugb = _crossing(frequencies, magnitude, 0.0, below[0])
        phase_at_ugb = float(np.interp(math.log(ugb), logarithms, phase))
        past = np.flatnonzero(phase <= -180)
        if past.size:
            crossover = _crossing(frequencies, phase, -180.0, past[0])
            gain_margin = -float(np.interp(math.log(crossover), logarithms, magnitude))
        else:
            crossover, gain_margin = math.inf, math.inf
        found.append(LoopFigures(gain_db, ugb, 180.0 + phase_at_ugb, gain_margin, crossover))
    return found


def _crossing(frequencies, values, level, index):
    # log-frequency interpolation between the last point above the level and the first below it
    if index == 0:
        return float(frequencies[0])
    f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    v0, v1 = float(values[index - 1]), float(values[index])
    fraction = (v0 - level) / (v0 - v1)
    return math.exp(f0 + fraction * (f1 - f0))
