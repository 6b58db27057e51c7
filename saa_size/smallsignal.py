import math
from dataclasses import dataclass

import numpy as np

# supply and bias nets are AC ground in every network here
GROUND = "0"


class NetworkError(ValueError):
    pass


class Network:
    """A linear AC network of conductances, capacitances and voltage-controlled current sources."""

    def __init__(self):
        self.nodes = {}
        self.conductances = []
        self.capacitances = []
        self.sources = []
        self.injections = {}

    def _index(self, node):
        if node == GROUND:
            return None
        return self.nodes.setdefault(node, len(self.nodes))

    def conductance(self, a, b, value):
        if not value >= 0:
            raise NetworkError(f"conductance between {a} and {b} must not be negative, got {value!r}")
        self.conductances.append((self._index(a), self._index(b), float(value)))

    def capacitance(self, a, b, value):
        if not value >= 0:
            raise NetworkError(f"capacitance between {a} and {b} must not be negative, got {value!r}")
        self.capacitances.append((self._index(a), self._index(b), float(value)))

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) flowing from out_from to out_to."""
        self.sources.append(
            (self._index(out_from), self._index(out_to), self._index(control_plus), self._index(control_minus), float(value))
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
        if index is None:
            raise NetworkError("a current cannot be injected into ground")
        self.injections[index] = self.injections.get(index, 0.0) + current

    @staticmethod
    def _stamp(matrix, a, b, value):
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value

    def solve(self, frequencies_hz):
        size = len(self.nodes)
        if not size:
            raise NetworkError("the network has no nodes")
        omega = 2 * math.pi * np.asarray(frequencies_hz, dtype=float)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for a, b, value in self.conductances:
            self._stamp(conductance, a, b, value)
        for a, b, value in self.capacitances:
            self._stamp(capacitance, a, b, value)
        for out_from, out_to, plus, minus, value in self.sources:
            for row, sign in ((out_from, 1.0), (out_to, -1.0)):
                if row is None:
                    continue
                if plus is not None:
                    conductance[row, plus] += sign * value
                if minus is not None:
                    conductance[row, minus] -= sign * value
        matrix = conductance[None, :, :] + 1j * omega[:, None, None] * capacitance[None, :, :]
        vector = np.zeros((omega.size, size), dtype=complex)
        for index, current in self.injections.items():
            vector[:, index] = current
        try:
            voltages = np.linalg.solve(matrix, vector[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular: a node has no path to ground") from None
        return {node: voltages[:, index] for node, index in self.nodes.items()}


@dataclass(frozen=True)
class LoopFigures:
    gain_db: float
    ugb_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    phase_crossover_hz: float


def loop_figures(frequencies_hz, response):
    """Gain, unity-gain frequency, phase margin and gain margin of an open-loop response."""
    frequencies = np.asarray(frequencies_hz, dtype=float)
    response = np.asarray(response)
    if frequencies.size < 2 or frequencies.size != response.size:
        raise NetworkError("a response needs at least two frequencies, one value each")
    magnitude = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    # a response that starts inverted is read against -180 degrees
    if abs(phase[0]) > 90:
        phase = phase - 180 * round(phase[0] / 180)
    gain_db = float(magnitude[0])
    below = np.flatnonzero(magnitude < 0)
    if gain_db <= 0 or not below.size:
        raise NetworkError(f"the response never crosses 0 dB between {frequencies[0]:g} and {frequencies[-1]:g} Hz")
    ugb = _crossing(frequencies, magnitude, 0.0, below[0])
    phase_at_ugb = float(np.interp(math.log(ugb), np.log(frequencies), phase))
    past = np.flatnonzero(phase <= -180)
    if past.size:
        crossover = _crossing(frequencies, phase, -180.0, past[0])
        gain_margin = -float(np.interp(math.log(crossover), np.log(frequencies), magnitude))
    else:
        crossover, gain_margin = math.inf, math.inf
    return LoopFigures(gain_db, ugb, 180.0 + phase_at_ugb, gain_margin, crossover)


def _crossing(frequencies, values, level, index):
    # log-frequency interpolation between the last point above the level and the first below it
    if index == 0:
        return float(frequencies[0])
    f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    v0, v1 = float(values[index - 1]), float(values[index])
    fraction = (v0 - level) / (v0 - v1)
    return math.exp(f0 + fraction * (f1 - f0))
