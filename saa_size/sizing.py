import math
from collections import OrderedDict
from dataclasses import dataclass, field, replace

import numpy as np

from . import boost
from .core import (MIRRORS, ROLES, CoreError, Design, Group, Shape, load_currents, loop, loops, operating_point,
                   operating_points)
from .corners import CI_CORNERS, CORNERS, CROSSINGS, corner as corner_named
from .kits import Kit
from .mismatch import Mismatch, PastFit
from .offset import (OffsetError, pair_coefficient, raw_bound, raw_offset, residual_offset,
                     total_boost_coefficients, window_limits)
from .smallsignal import NetworkError
from .tables import TableError, Tables

OBJECTIVES = ("area", "raw-offset")
FINGER_WIDTHS_UM = (1.0, 2.0, 4.0)

# gm/ID choices of each group, from strong inversion for the mirrors to weak inversion for the
# boost inputs, whose gate voltage sets the folded and load nodes
GM_ID_CHOICES = {
    "pair": (12.0, 14.0, 16.0, 18.0, 20.0),
    "tail": (6.0, 8.0, 10.0, 12.0),
    "sink": (6.0, 8.0, 10.0, 12.0, 14.0),
    "source": (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0),
    "ncasc": (10.0, 12.0, 14.0, 16.0, 18.0),
    "pcasc": (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0),
    "nboost": (14.0, 16.0, 18.0, 20.0, 22.0, 24.0),
    "pboost": (8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0),
}
LONGEST_UM = 2.0
TWICE_MINIMUM = ("pcasc", "tail", "sink", "source")
SWITCH_FINGERS = (1, 2, 3, 4, 6, 8, 12, 16)

# a group wider than this many fingers is not a candidate, which keeps weak-inversion choices of
# a slow device from asking for absurd widths
MOST_FINGERS = 64

# the common-centroid pair needs room for three tracks across each finger, and the pair and the
# matched sinks and sources fill whole ABBA groups over two rows
LEAST_FINGER_UM = {"pair": 2.0}
FINGER_MULTIPLE = {"pair": 4, "sink": 4, "source": 4}

# design currents: the branches carry this share over half the tail, and each boost amp about this
BRANCH_RATIO = 28.0 / 24.0
BOOST_CHOICES_A = (2.0e-6, 3.0e-6, 4.0e-6, 6.0e-6, 8.0e-6, 12.0e-6)
FIRST_TAIL_A = 48.0e-6

# current of each branch of the constant-gm cell at the typical corner, near the budget's 20 uA for
# the cell with its start-up
REFERENCE_A = 9.0e-6

# load on each clock phase from the gates of the three choppers and their wiring, as the clock
# generator's own bench takes it
CHOPPER_GATE_F = 100e-15

# the smallest MIM cap side drawn, and the fixed input chopper until the offset model sizes it
LEAST_CAP_UM = 2.0
INPUT_SWITCH = {"w_um": 1.0, "fingers": 1}

# nominal drain and bulk voltages at which a group's gm/ID is turned into its finger count
NOMINAL_BIAS = {
    "pair": (0.7, 0.5), "tail": (0.45, 0.0), "sink": (0.5, 0.0), "source": (0.35, 0.0), "ncasc": (0.4, 0.6),
    "pcasc": (0.4, 0.4), "nboost": (0.9, 0.0), "pboost": (0.9, 0.0), "nboost_load": (0.6, 0.0),
    "pboost_load": (0.75, 0.0),
}

# The raw-offset sizing holds the raw offset alone to a few hundred uV, which takes devices
# longer and wider than the chopped sizing ever needs, so it searches a larger grid. Past the
# fit's 64 fingers the mismatch model carries its fitted fall with the finger count on.
RAW_LONGEST_UM = 4.0
SEARCH_TIGHTENING = 1.05
PASSES = 8
RAW_PASSES = 3
RAW_MOST_FINGERS = 1024

# operating points and loops kept for the search, about a pass of the search's worth, since the
# next search's first pass judges the designs of the last pass again
STATES_KEPT = 32768

# rounds of the search that holds the misses, each holding one crossing more
ROUNDS = 40

# A round that adds crossings starts from a sizing that holds every other row, so a few passes tell
# whether the search can hold them too, and a search that cannot would take every pass.
ADDED_PASSES = 3
CROSSING_NAMES = {corner.name for corner in CROSSINGS}

# the bound of a judgement that stops at its first miss
NO_MISS = (0.0, 0.0, 0.0)

# what the design cache keeps for choices that no design meets
UNMET = object()


class SizingError(ValueError):
    pass


class Missed(Exception):
    """A judgement that stops once its misses reach its bound."""


class Recent:
    """A dictionary that keeps its most recently used entries only."""

    def __init__(self, size):
        if size < 1:
            raise SizingError(f"a cache keeps at least one entry, got {size}")
        self.size = size
        self.entries = OrderedDict()

    def get(self, key):
        found = self.entries.get(key)
        if found is not None:
            self.entries.move_to_end(key)
        return found

    def put(self, key, value):
        self.entries[key] = value
        self.entries.move_to_end(key)
        if len(self.entries) > self.size:
            self.entries.popitem(last=False)


@dataclass(frozen=True)
class Choice:
    w_um: float = 0.0
    l_um: float = 0.0
    gm_id: float = 0.0
    fingers: int = 0
    current_a: float = 0.0


@dataclass
class Verdict:
    feasible: bool
    reason: str
    shortfall: float = 0.0
    largest: float = 0.0
    offset_shortfall: float = 0.0
    misses: list = field(default_factory=list)
    area_um2: float = math.inf
    states: dict = field(default_factory=dict)
    loops: dict = field(default_factory=dict)
    placements: list = field(default_factory=list)
    supply: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    # a judgement that ended at its bound
    stopped: bool = False
    # the largest miss at each corner at which a row or a margin missed
    missed_at: dict = field(default_factory=dict)


@dataclass
class Result:
    kit: Kit
    design: Design
    cells: dict
    area_um2: float
    figures: dict
    verdict: Verdict
    lines: list
    choices: dict = None
    bias: object = None
    counts: dict = None
    held: tuple = ()

    @property
    def devices(self):
        return self.design.groups


def least_area(candidates):
    """The feasible candidate of least area; candidates are (area, feasible, item), ties keep the first."""
    best = None
    for area, feasible, item in candidates:
        if not feasible:
            continue
        if best is None or area < best[0]:
            best = (area, item)
    if best is None:
        raise SizingError("no candidate meets every predicted row")
    return best


def cannot_win(area, present_um2, earlier_um2):
    """Whether a feasible candidate of this area loses to the present design or an earlier candidate.

    least_area keeps the first of equal areas and sees the present design last, so a candidate wins
    at an area equal to the present design's but not at one equal to an earlier candidate's.
    """
    return area > present_um2 or area >= earlier_um2


def offset_miss(value, most):
    """The weight of an offset above its limit, in volts. A limit at or below zero, where the output
    window has closed at some corner, weighs as a full miss that grows with the offset."""
    if most <= 0:
        return 10.0 + 1e3 * value
    return 10 * (value / most - 1)


def distance(verdict):
    """How far an infeasible verdict is from feasible: its largest miss, then the sum of its misses.

    The offsets come last, so that a step which shrinks an offset by breaking another row is never
    taken for progress. Shrinking an offset is then left to steps that keep every other row.
    """
    return (verdict.largest, verdict.shortfall, verdict.offset_shortfall)


class Sizer:
    def __init__(self, spec, kit, tables, bias=None, clock=None, area=None, progress=None, mismatch=None,
                 objective="area"):
        if not isinstance(kit, Kit):
            raise SizingError(f"kit must be a Kit, got {kit!r}")
        if objective not in OBJECTIVES:
            raise SizingError(f"unknown objective '{objective}', known are {', '.join(OBJECTIVES)}")
        self.objective = objective
        self.mismatch = mismatch if mismatch is not None else Mismatch.load(kit)
        if objective == "raw-offset":
            self.mismatch = PastFit(self.mismatch)
        self.spec = spec
        self.kit = kit
        self.kit_spec = spec.for_kit(kit)
        self.tables = tables
        self.roles = ROLES[kit]
        self.bias = bias
        self.clock = clock
        self.clock_cell = None
        self.area = area
        self.progress = progress or (lambda text: None)
        # the first search of a sizing leaves the offsets out, see search_and_realize
        self.hold_offsets = True
        self.offset_tightening = 1.0
        # the branch over half the tail, which the realized bias cell resets for the next search
        self.branch_ratio = BRANCH_RATIO
        # the raw-offset sizing is printed for comparison only, so its search stops sooner
        self.passes = RAW_PASSES if objective == "raw-offset" else PASSES
        self.load_f = spec.load_pf * 1e-12
        # candidates priced, candidates judged, and operating points and loops solved
        self.counts = {"tried": 0, "judged": 0, "operating_points": 0, "loops": 0}
        # operating points and loops are pure functions of a design and a corner, and the search
        # asks for the same ones again, from tail_for_ugb, place_caps and judge
        self.densities = {}
        # tail currents of the trials of the present role, found side by side before they are judged
        self.tails = {}
        self.states = Recent(STATES_KEPT)
        self.loops = Recent(STATES_KEPT)
        self.areas = Recent(STATES_KEPT)
        self.designs = Recent(STATES_KEPT)
        self.placed = Recent(STATES_KEPT)

    def operating_point(self, design, corner, factor=1.0):
        found = self.states_of([(design, corner, factor)])[0]
        if isinstance(found, Exception):
            raise found
        return found

    def states_of(self, items):
        """The operating point of each (design, corner, factor), or the error that a lone solve of it meets.

        Those not kept are solved as one batch, whatever their designs. A batch that meets an error
        is split in halves and each solved again, down to the single item that meets it, so that an
        error stays with its item.
        """
        keys = [(design.core_key, corner.name, factor) for design, corner, factor in items]
        return self._kept(self.states, keys, items, "operating_points", self._solve_states)

    def _solve_states(self, items):
        try:
            return operating_points(self.kit, self.tables, [design for design, _, _ in items],
                                    [(corner, factor) for _, corner, factor in items], self.kit_spec)
        except (TableError, CoreError) as error:
            if len(items) == 1:
                return [error]
            half = len(items) // 2
            return self._solve_states(items[:half]) + self._solve_states(items[half:])

    def cases(self, design, corners):
        """(corner, factor) of each corner and bias drift, with the drift's name."""
        return [(corner, drift, factor) for corner in corners for drift, factor in self.factors(corner, design).items()]

    def loop(self, design, state):
        found = self.loops_for([(design, state)])[0]
        if isinstance(found, Exception):
            raise found
        return found

    def loops_for(self, items):
        """The loop figures of each (design, state), those not kept solved as one batch.

        A loop without a unity-gain crossing, or a singular network, gives its NetworkError in place
        of figures.
        """
        keys = [(design.key, state.corner.name, state.factor) for design, state in items]
        return self._kept(self.loops, keys, items, "loops", self._solve_loops)

    def _solve_loops(self, items):
        try:
            return loops(self.kit, [design for design, _ in items], [state for _, state in items], self.load_f)
        except NetworkError as error:
            if len(items) == 1:
                return [error]
            half = len(items) // 2
            return self._solve_loops(items[:half]) + self._solve_loops(items[half:])

    def _kept(self, cache, keys, items, count, solve):
        # each key solved once, errors returned but not kept
        found = [cache.get(key) for key in keys]
        todo = {}
        for index, value in enumerate(found):
            if value is None:
                todo.setdefault(keys[index], index)
        if todo:
            self.counts[count] += len(todo)
            solved = dict(zip(todo, solve([items[index] for index in todo.values()])))
            for key, value in solved.items():
                if not isinstance(value, Exception):
                    cache.put(key, value)
            found = [solved[key] if value is None else value for key, value in zip(keys, found)]
        return found

    def placements(self, design, state, figures):
        """The boost placements of a design at one of its operating points, each solved once."""
        key = (design.key, state.corner.name, state.factor)
        found = self.placed.get(key)
        if found is None:
            found = boost.placements(self.kit, design, state, figures, self.spec.feedback_factor, self.load_f)
            self.placed.put(key, found)
        return found

    def lengths(self, role):
        device = self.roles[role]
        table = self.tables.device(device)
        minimum = self.kit.minimum_length_um(device)
        # The load cascodes start at twice the minimum, so that cutting them to the minimum is a real
        # fault. The tail, sinks and sources do too, because the bias cell mirrors them from diodes at
        # another drain voltage, and at the minimum L the copy is off by half.
        least = 2 * minimum if role in TWICE_MINIMUM else minimum
        longest = RAW_LONGEST_UM if self.objective == "raw-offset" and role in ("pair", "sink", "source") else LONGEST_UM
        return tuple(float(l) for l in table.lengths_um if least - 1e-9 <= l <= longest + 1e-9)

    @property
    def most_fingers(self):
        return RAW_MOST_FINGERS if self.objective == "raw-offset" else MOST_FINGERS

    def options(self, role):
        if role.endswith("_current"):
            return [Choice(current_a=current) for current in BOOST_CHOICES_A]
        if role in MIRRORS:
            return [Choice(l_um=l) for l in self.lengths(MIRRORS[role])]
        if role in ("switch_fold", "switch_load"):
            minimum = self.kit.minimum_length_um(self.roles[role])
            return [Choice(w, minimum, fingers=n) for w in FINGER_WIDTHS_UM for n in SWITCH_FINGERS]
        widths = [w for w in FINGER_WIDTHS_UM if w >= LEAST_FINGER_UM.get(role, 0.0)]
        return [Choice(w, l, gm) for w in widths for l in self.lengths(role) for gm in GM_ID_CHOICES[role]]

    def fingers(self, role, choice, current_a, multiple=1):
        # the density of a choice does not follow the current, so each choice is looked up once
        key = (role, choice.w_um, choice.l_um, choice.gm_id)
        if key not in self.densities:
            device = self.roles[role]
            vds, vsb = NOMINAL_BIAS[role]
            try:
                self.densities[key] = self.tables.lookup(device, "tt", choice.w_um, choice.l_um, choice.gm_id, vds, vsb).id_w
            except TableError:
                self.densities[key] = None
        id_w = self.densities[key]
        if id_w is None:
            return None
        count = max(multiple, multiple * round(current_a / (id_w * choice.w_um) / multiple))
        return count if count <= self.most_fingers else None

    def build(self, choices, tail_a):
        """A design from a choice per group and the tail current; None where a choice cannot be met."""
        return self.build_many([(choices, tail_a)])[0]

    def build_many(self, items):
        """build of each (choices, tail_a), with the boost loads' currents of all read as one batch."""
        keys = [(tuple(sorted(choices.items())), tail_a, self.branch_ratio) for choices, tail_a in items]
        found = [self.designs.get(key) for key in keys]
        todo = [index for index, design in enumerate(found) if design is None]
        for index, design in zip(todo, self._build([items[index] for index in todo])):
            found[index] = design or UNMET
            self.designs.put(keys[index], found[index])
        return [None if design is UNMET else design for design in found]

    def _build(self, items):
        starts = []
        for choices, tail_a in items:
            branch_a = self.branch_ratio * tail_a / 2
            currents = {"pair": tail_a / 2, "tail": tail_a, "sink": tail_a / 2 + branch_a, "source": branch_a,
                        "ncasc": branch_a, "pcasc": branch_a}
            groups = {}
            for role, current in currents.items():
                choice = choices[role]
                count = self.fingers(role, choice, current, multiple=FINGER_MULTIPLE.get(role, 1))
                if count is None:
                    groups = None
                    break
                groups[role] = Group(self.roles[role], choice.w_um, choice.l_um, count)
            starts.append(None if groups is None else (choices, tail_a, branch_a, currents, groups, {}))

        # Each boost load is whole fingers of the narrowest width of its bias line's device, at an L
        # of its own, so that its mismatch can be sized apart from the line's. It sits at the line's
        # gate voltage, so its current is read from the tables there, and the boost input takes it.
        narrowest = FINGER_WIDTHS_UM[0]
        for amp, line in (("nboost", "tail"), ("pboost", "sink")):
            going = [index for index, start in enumerate(starts) if start is not None]
            mirrors = [starts[index][4][line] for index in going]
            fingers = [Group(mirror.device, narrowest, starts[index][0][f"{amp}_load"].l_um, 1)
                       for mirror, index in zip(mirrors, going)]
            per_finger = self._load_currents(mirrors, fingers, [starts[index][3][line] for index in going],
                                             NOMINAL_BIAS[f"{amp}_load"][0])
            for index, finger, current in zip(going, fingers, per_finger):
                choices, _, _, currents, groups, ratios = starts[index]
                if current is None:
                    starts[index] = None
                    continue
                load_fingers = max(1, round(choices[f"{amp}_current"].current_a / current))
                if load_fingers > self.most_fingers:
                    starts[index] = None
                    continue
                groups[f"{amp}_load"] = replace(finger, fingers=load_fingers)
                ratios[amp] = current * load_fingers / currents[line]
                count = self.fingers(amp, choices[amp], current * load_fingers)
                if count is None:
                    starts[index] = None
                    continue
                groups[amp] = Group(self.roles[amp], choices[amp].w_um, choices[amp].l_um, count)
        return [None if start is None else self._finish(*start) for start in starts]

    def _load_currents(self, mirrors, loads, lines_a, load_vds):
        # the current per finger of each load, or None where the tables cannot give it
        if not mirrors:
            return []
        points = ("tt",) * len(mirrors)
        try:
            found = load_currents(self.tables, points, Shape(mirrors), Shape(loads), np.array(lines_a),
                                   np.full(len(mirrors), load_vds))
            return found.tolist()
        except TableError:
            if len(mirrors) == 1:
                return [None]
            half = len(mirrors) // 2
            return (self._load_currents(mirrors[:half], loads[:half], lines_a[:half], load_vds)
                    + self._load_currents(mirrors[half:], loads[half:], lines_a[half:], load_vds))

    def _finish(self, choices, tail_a, branch_a, currents, groups, ratios):
        for role in ("switch_fold", "switch_load"):
            choice = choices[role]
            groups[role] = Group(self.roles[role], choice.w_um, choice.l_um, choice.fingers)
        minimum = self.kit.minimum_length_um(self.roles["switch_in"])
        groups["switch_in"] = Group(self.roles["switch_in"], INPUT_SWITCH["w_um"], minimum, INPUT_SWITCH["fingers"])
        # the caps start at their least side, and place_caps sets them once the design is known
        return Design(groups, {"ncap": LEAST_CAP_UM, "pcap": LEAST_CAP_UM}, tail_a, branch_a, boost_ratio=ratios)

    def factors(self, corner, design):
        """Bias current over its typical value at a corner, with the card drift and with ngspice's.

        Where both drifts give the same current, only the card's is kept, so that no corner is judged twice.
        """
        found = {"card": 1.0, "ngspice": 1.0} if self.bias is None else self.bias.factors(corner)
        if abs(found["card"] - found["ngspice"]) <= 1e-6 * found["card"]:
            return {"card": found["card"]}
        return found

    def cells(self, design):
        g = design.groups
        core = {role: g[role].sizes() for role in
                ("tail", "sink", "ncasc", "pcasc", "source", "nboost", "nboost_load", "pboost", "pboost_load")}
        for name in ("ncap", "pcap"):
            side = design.caps_um[name]
            core[name] = {"device": self.capacitor, "w_um": side, "l_um": side}
        cells = {
            "input_pair": g["pair"].sizes(),
            "chopper_in": g["switch_in"].sizes(),
            "chopper_fold": g["switch_fold"].sizes(),
            "chopper_load": g["switch_load"].sizes(),
            "folded_cascode": core,
            "chopamp": {},
        }
        if self.bias is not None:
            cells["bias_gm"] = self.bias.sizes(design)
        if self.clock is not None:
            cells["clock_gen"] = self.clock.sizes()
        return cells

    @property
    def capacitor(self):
        return "cap_mim_m3_1" if self.kit is Kit.SKY130 else "cap_cmim"

    def area_of(self, design):
        # without a footprint function the gate area stands in, which the unit tests use
        if self.area is None:
            return sum(g.width_um * g.l_um for g in design.groups.values())
        key = (design.key, self.bias, self.clock)
        found = self.areas.get(key)
        if found is None:
            found = self.area(self.kit, self.cells(design))
            self.areas.put(key, found)
        return found

    def place_caps(self, design):
        """Caps that put each boost amp's f4 between beta*f5 and f6 at the typical corner."""
        state = self.operating_point(design, CI_CORNERS[0])
        figures = self.loop(design, state)
        sides = {}
        for amp, cap, cascode in (("nboost", "ncap", "ncasc_r"), ("pboost", "pcap", "pcasc_r")):
            found = [p for p in self.placements(design, state, figures)
                     if p.amp == f"{amp}_r"][0]
            d = state.devices
            sides[cap] = boost.cap_side_um(self.kit, d[cascode], d[amp], d[f"{amp}_load"], figures.ugb_hz,
                                           found.f6_hz, self.spec.feedback_factor, LEAST_CAP_UM)
        return replace(design, caps_um=sides)

    def judge(self, design, crossings=CROSSINGS, bound=None, ci_only=False):
        """Every predicted row at the CI corners and at the crossings given, and the supply current.

        Every corner is held to the specification's saturation margin and to the gain, unity-gain and
        phase margin rows with their margins, and the typical corner to the offsets of the objective.
        The boost placement and the gain margin, which tune the design rather than bind it, are held at
        the CI corners only. Every check runs, and each miss adds its shortfall, scaled so that 50 mV of
        headroom, a tenth of a row and a fifth of a decade of boost placement weigh alike. An infeasible
        search follows the largest miss first, then their sum, and the offsets' misses last.

        bound, where given, is a distance at which the judgement stops. Misses only add to a distance,
        so once those found reach the bound the design cannot come nearer, and the verdict then holds
        those misses alone. With NO_MISS it stops at the first miss, and the supply current, the
        cheapest row, is checked first. With ci_only, it ends where the crossings would start, which
        tells whether a judgement to this bound would go on to them.
        """
        if not ci_only:
            self.counts["judged"] += 1
        rows, margins = self.spec.rows, self.spec.margins
        verdict = Verdict(True, "")
        misses = []
        supply_misses = []
        offset_misses = []
        running = [0.0, 0.0, 0.0]

        def reached(amount, offset=False):
            if offset:
                running[2] += amount
            else:
                running[0] = max(running[0], amount)
                running[1] += amount
            return bound is not None and tuple(running) >= bound

        def miss(reason, amount, corner, found=misses):
            found.append((amount, reason))
            verdict.missed_at[corner] = max(amount, verdict.missed_at.get(corner, 0.0))
            if reached(amount):
                raise Missed()

        def check_supply():
            verdict.supply = self.supply(design, crossings)
            least = rows["supply_current_ua"] / margins["supply_current_ratio"]
            for (name, drift), value in verdict.supply.items():
                if value * 1e6 > least:
                    miss(f"supply current at {name} ({drift} drift): {value * 1e6:.0f} uA above {least:.0f}",
                         10 * (value * 1e6 / least - 1), name, supply_misses)

        try:
            if bound == NO_MISS:
                check_supply()
            # the CI corners first, which tail_for_ugb has mostly solved already, then the crossings
            groups = [self.cases(design, CI_CORNERS)]
            if crossings and not ci_only:
                groups.append(self.cases(design, crossings))
            for group in groups:
                states = self.states_of([(design, corner, factor) for corner, _, factor in group])
                solved = self.loops_for([(design, state) for state in states if not isinstance(state, Exception)])
                solved.reverse()
                for (corner, drift, factor), state in zip(group, states):
                    if isinstance(state, Exception):
                        raise state
                    figures = solved.pop()
                    where = corner.name if corner.ci else f"the {corner.name} crossing"
                    key = (corner.name, drift)
                    verdict.states[key] = state
                    for name, node, margin in state.margins:
                        if margin < margins["saturation_v"]:
                            miss(f"headroom at {where}: {node} keeps {margin * 1e3:.0f} mV",
                                 (margins["saturation_v"] - margin) / 0.05, corner.name)
                    if isinstance(figures, Exception):
                        raise figures
                    verdict.loops[key] = figures
                    checks = [
                        ("gain", figures.gain_db, rows["gain_db"] + margins["gain_db"]),
                        ("ugb", figures.ugb_hz / 1e6, rows["ugb_mhz"] * margins["ugb_ratio"]),
                        ("phase_margin", figures.phase_margin_deg, rows["phase_margin_deg"] + margins["phase_margin_deg"]),
                    ]
                    if corner.ci:
                        checks.append(("gain_margin", figures.gain_margin_db,
                                       rows["gain_margin_db"] + margins["gain_margin_db"]))
                    for row, value, least in checks:
                        if not value >= least:
                            miss(f"{row} at {where} ({drift} drift): {value:.3g} below {least:.3g}",
                                 10 * (least - value) / least if math.isfinite(value) else 10.0, corner.name)
                    if not corner.ci:
                        continue
                    for placement in self.placements(design, state, figures):
                        verdict.placements.append((corner.name, drift, placement))
                        if not placement.inside:
                            miss(f"boost placement at {corner.name}: {placement.describe()}",
                                 -5 * math.log10(min(placement.low_ratio, placement.high_ratio)), corner.name)
            if ci_only:
                return Verdict(not (misses or supply_misses), "", shortfall=running[1], largest=running[0])
            if bound != NO_MISS:
                check_supply()
            verdict.offsets = self.offsets(design, verdict.states, verdict.loops)
            for row, value, most, where in self.offset_checks(verdict.offsets) if self.hold_offsets else []:
                if value > most:
                    amount = offset_miss(value, most)
                    verdict.missed_at[where] = max(amount, verdict.missed_at.get(where, 0.0))
                    offset_misses.append((amount, f"{row}: {value * 1e6:.0f} uV above {most * 1e6:.0f}"))
                    if reached(offset_misses[-1][0], offset=True):
                        raise Missed()
        except Missed:
            every = sorted(misses + supply_misses, reverse=True) + sorted(offset_misses, reverse=True)
            return Verdict(False, f"stopped at {every[0][1]}", shortfall=running[1], largest=running[0],
                           offset_shortfall=running[2], misses=[reason for _, reason in every], stopped=True,
                           missed_at=verdict.missed_at)
        except (TableError, NetworkError, CoreError, OffsetError) as error:
            return Verdict(False, f"outside the tables: {error}", shortfall=math.inf, largest=math.inf)
        misses += supply_misses
        if misses or offset_misses:
            every = sorted(misses, reverse=True) + sorted(offset_misses, reverse=True)
            worst = every[0]
            return Verdict(False, f"{worst[1]}, and {len(every) - 1} more" if len(every) > 1 else worst[1],
                           shortfall=sum(amount for amount, _ in misses), largest=max(misses)[0] if misses else 0.0,
                           offset_shortfall=sum(amount for amount, _ in offset_misses),
                           misses=[reason for _, reason in every], states=verdict.states,
                           loops=verdict.loops, placements=verdict.placements, supply=verdict.supply,
                           offsets=verdict.offsets, missed_at=verdict.missed_at)
        verdict.area_um2 = self.area_of(design)
        return verdict

    def offsets(self, design, states, loops):
        """The raw and the chopped offset at the typical corner, and the limits on the raw offset."""
        state, figures = states[("tt", "card")], loops[("tt", "card")]
        raw = raw_offset(self.mismatch, state)
        f4_hz = {p.amp[:-2]: p.f4_hz for p in self.placements(design, state, figures) if p.amp.endswith("_r")}
        gap = self.gap_s(state.corner)
        residual = residual_offset(self.kit, self.tables, self.mismatch, design, state, figures.gain_db,
                                   self.spec.chop_hz, self.spec.source_resistance_kohm * 1e3, gap, f4_hz, raw)
        limits = window_limits(states, figures.ugb_hz, self.spec.chop_hz, self.spec.rows["ripple_unity_gain_uv"] * 1e-6)
        coefficients = {"pair": pair_coefficient(state, self.spec.chop_hz),
                        **total_boost_coefficients(state, self.spec.chop_hz, gap, f4_hz)}
        return {"raw": raw, "residual": residual, "limits": limits, "bound": raw_bound(limits),
                "coefficients": coefficients, "gap_s": gap}

    def offset_checks(self, offsets):
        """(row, value, most, corner) of each offset that the objective holds, in volts, with the margin taken off.

        The chopped sizing holds the residual's 3 sigma and mean to offset_chopped and the raw 3 sigma
        to the least of its limits. The raw-offset sizing holds the raw 3 sigma alone. The corner is
        tt, or that of the output window where the window binds.
        """
        rows, ratio = self.spec.rows, self.spec.margins["offset_ratio"] * self.offset_tightening
        raw = offsets["raw"].three_sigma_v
        if self.objective == "raw-offset":
            return [("raw offset (3 sigma)", raw, rows["raw_offset_uv"] * 1e-6 / ratio, "tt")]
        residual = offsets["residual"]
        name, bound = offsets["bound"]
        where = name.removeprefix("output window at ") if name.startswith("output window at ") else "tt"
        return [
            ("chopped offset (3 sigma)", residual.three_sigma_v, rows["offset_chopped_uv"] * 1e-6 / ratio, "tt"),
            ("chopped offset (mean)", abs(residual.mean_v), rows["offset_chopped_uv"] * 1e-6 / ratio, "tt"),
            (f"raw offset (3 sigma) against the {name}", raw, bound / ratio, where),
        ]

    def gap_s(self, corner):
        """The clock generator's non-overlap gap, which is also the output choppers' overlap."""
        # without a clock model for the supply current, the gap still comes from the fixed cell
        if self.clock is None:
            self.clock_cell = self.clock_cell or ClockModel(self.kit, self.tables, self.spec, CHOPPER_GATE_F)
            return self.clock_cell.gap_s(corner)
        return self.clock.gap_s(corner)

    def supply(self, design, crossings=CROSSINGS):
        """Supply current at the CI corners and the crossings given, with either drift."""
        found = {}
        for corner in CI_CORNERS + tuple(crossings):
            name = corner.name
            for drift, factor in self.factors(corner, design).items():
                total = design.supply_current_a() * factor
                if self.bias is not None:
                    total += self.bias.supply_current_a(corner, drift)
                if self.clock is not None:
                    total += self.clock.supply_current_a(corner)
                found[(name, drift)] = total
        return found

    def tail_for_ugb(self, choices, tail_a):
        """The tail current that puts the slowest predicted unity-gain frequency on its row with margin."""
        key = self.tail_key(choices, tail_a)
        if key not in self.tails:
            return self.tails_for_ugb([choices], tail_a)[0]
        return self.tails[key]

    def tail_key(self, choices, tail_a):
        # what the tail current of a choice follows besides the choice: the search's start and the bias
        return tuple(sorted(choices.items())), tail_a, self.branch_ratio, self.bias

    def tails_for_ugb(self, trials, tail_a):
        """tail_for_ugb of each of the trials, all started from tail_a and iterated side by side.

        Each trial takes the steps that it takes alone, and the operating points and loops of every
        trial's step are solved as one batch. None stands for a trial that leaves the tables.
        """
        least = self.spec.rows["ugb_mhz"] * self.spec.margins["ugb_ratio"] * 1e6 * 1.002
        aim = least * 1.02
        found = {}
        going = dict(enumerate([tail_a] * len(trials)))
        for _ in range(8):
            designs = {}
            built = self.build_many([(trials[number], tail) for number, tail in going.items()])
            for number, design in zip(going, built):
                if design is None:
                    found[number] = None
                else:
                    designs[number] = design
            items = [(number, design, corner, factor) for number, design in designs.items()
                     for corner, _, factor in self.cases(design, CI_CORNERS)]
            states = self.states_of([item[1:] for item in items])
            solved = self.loops_for([(item[1], state) for item, state in zip(items, states)
                                     if not isinstance(state, Exception)])
            solved.reverse()
            slowest = dict.fromkeys(designs, math.inf)
            for (number, _, _, _), state in zip(items, states):
                figures = state if isinstance(state, Exception) else solved.pop()
                if isinstance(figures, Exception) or slowest[number] is None:
                    slowest[number] = None
                else:
                    slowest[number] = min(slowest[number], figures.ugb_hz)
            going = {}
            for number, value in slowest.items():
                tail = designs[number].tail_a
                if value is None:
                    found[number] = None
                elif least <= value <= aim * 1.02:
                    found[number] = tail
                else:
                    going[number] = tail * aim / value
            if not going:
                break
        found.update(going)
        tails = [found[number] for number in range(len(trials))]
        for trial, tail in zip(trials, tails):
            self.tails[self.tail_key(trial, tail_a)] = tail
        return tails

    def prefetch(self, trials, tail_a, crossings, best):
        """Solve ahead, as batches, the operating points and loops that judging the trials asks for.

        The CI corners of every trial that may win are solved first. A trial goes on to the
        crossings only where its misses at the CI corners stay short of the present design's
        distance, or where it has none once the present design is feasible; the judgement of a
        trial never asks for more, since its bound only falls as the trials are judged in turn.
        """
        tails = [(trial, self.tails.get(self.tail_key(trial, tail_a))) for trial in trials]
        designs = []
        for design in self.build_many([(trial, tail) for trial, tail in tails if tail is not None]):
            if design is None:
                continue
            try:
                design = self.place_caps(design)
            except (TableError, NetworkError, CoreError):
                continue
            if not best.feasible or self.area_of(design) <= best.area_um2:
                designs.append(design)
        self.solve_ahead(designs, CI_CORNERS)
        if not crossings:
            return
        bound = NO_MISS if best.feasible else distance(best)
        going = [design for design in designs if not self.judge(design, crossings, bound, ci_only=True).stopped]
        self.solve_ahead(going, crossings)

    def solve_ahead(self, designs, corners):
        items = [(design, corner, factor) for design in designs for corner, _, factor in self.cases(design, corners)]
        states = self.states_of(items)
        self.loops_for([(item[0], state) for item, state in zip(items, states) if not isinstance(state, Exception)])

    def first_choices(self):
        """A start in the middle of each group's range, near the plan's operating points."""
        seed = {
            "pair": (2.0, 0.5, 16.0), "tail": (2.0, 1.0, 10.0), "sink": (2.0, 1.0, 10.0),
            "source": (2.0, 1.0, 10.0), "ncasc": (2.0, 0.5, 14.0), "pcasc": (2.0, None, 14.0),
            "nboost": (1.0, 1.0, 20.0), "pboost": (2.0, 1.0, 16.0),
        }
        choices = {}
        for role, (w, l, gm_id) in seed.items():
            lengths = self.lengths(role)
            l = lengths[0] if l is None else min(lengths, key=lambda found: abs(found - l))
            choices[role] = Choice(w, l, gm_id)
        choices["nboost_current"] = choices["pboost_current"] = Choice(current_a=BOOST_CHOICES_A[1])
        for load, line in MIRRORS.items():
            choices[load] = Choice(l_um=choices[line].l_um)
        choices["switch_fold"] = Choice(2.0, self.kit.minimum_length_um(self.roles["switch_fold"]), fingers=2)
        choices["switch_load"] = Choice(2.0, self.kit.minimum_length_um(self.roles["switch_load"]), fingers=4)
        return choices

    def candidate(self, choices, tail_a, crossings=CROSSINGS, beaten=None, bound=None):
        """The design of one set of choices, with its tail current set by the unity-gain row.

        beaten, where given, tells from a design's area that it cannot win, and such a design is
        returned unjudged, with verdict None. bound is passed on to judge.
        """
        self.counts["tried"] += 1
        tail_a = self.tail_for_ugb(choices, tail_a)
        if tail_a is None:
            return None
        design = self.build(choices, tail_a)
        if design is None:
            return None
        try:
            design = self.place_caps(design)
        except (TableError, NetworkError, CoreError):
            return None
        if beaten is not None and beaten(self.area_of(design)):
            return design, None
        return design, self.judge(design, crossings, bound)

    def search(self, start=None, passes=None, crossings=CROSSINGS):
        """Coordinate search: each group in turn takes its least-area choice that keeps every row.

        The raw-offset sizing may end with its offset missed and every other row kept, and then
        returns what it reached, so that its area is still printed beside the chopped sizing's.
        """
        passes = passes or self.passes
        choices = dict(start or self.first_choices())
        found = self.candidate(choices, FIRST_TAIL_A, crossings)
        if found is None:
            raise SizingError("the first choices lie outside the tables")
        design, best = found
        order = ("pair", "sink", "source", "ncasc", "pcasc", "tail", "nboost", "pboost", "nboost_current",
                 "pboost_current", "nboost_load", "pboost_load", "switch_fold", "switch_load")
        for number in range(passes):
            changed = False
            for role in order:
                candidates = []
                # Once a design is feasible, a candidate wins only by a smaller area, or by an equal
                # area to the present design, which least_area sees last, and not by an area that an
                # earlier candidate reached. Before that, it wins only by coming nearer than the
                # present design and every earlier candidate. A candidate that cannot win is judged
                # no further than it takes to tell.
                least, nearest = [math.inf], [distance(best)]

                def beaten(area):
                    return cannot_win(area, best.area_um2, least[0])

                trials = [dict(choices, **{role: option}) for option in self.options(role) if option != choices[role]]
                if best.feasible:
                    # a choice that is no smaller at the present tail current is not tried
                    rough = self.build_many([(trial, design.tail_a) for trial in trials])
                    trials = [trial for trial, built in zip(trials, rough) if built is not None
                              and self.area_of(replace(built, caps_um=design.caps_um)) < best.area_um2]

                # the tail currents of all trials side by side, then each trial in turn
                self.tails = {}
                self.tails_for_ugb(trials, design.tail_a)
                self.prefetch(trials, design.tail_a, crossings, best)
                for trial in trials:
                    if best.feasible:
                        found = self.candidate(trial, design.tail_a, crossings, beaten, NO_MISS)
                    else:
                        found = self.candidate(trial, design.tail_a, crossings, bound=nearest[0])
                    if found is None or found[1] is None:
                        continue
                    built, verdict = found
                    if verdict.feasible:
                        least[0] = min(least[0], verdict.area_um2)
                    nearest[0] = min(nearest[0], distance(verdict))
                    candidates.append((verdict.area_um2, verdict.feasible, (trial, built, verdict)))
                self.tails = {}
                if best.feasible:
                    candidates.append((best.area_um2, True, (choices, design, best)))
                    trial, built, verdict = least_area(candidates)[1]
                else:
                    # until something is feasible, take the candidate that gets furthest down the checks
                    # The largest miss leads, because the crossings' windows close from both sides,
                    # and a sum lets a step that widens one margin by narrowing another look like progress.
                    closer = [c for c in candidates if distance(c[2][2]) < distance(best)]
                    if not closer:
                        continue
                    trial, built, verdict = min(closer, key=lambda c: distance(c[2][2]))[2]
                if built is design:
                    continue
                choices, design, best = trial, built, verdict
                changed = True
                state = f"area {best.area_um2:.0f} um2" if best.feasible else f"still {best.reason}"
                self.progress(f"pass {number + 1}: {role} -> {self.describe_choice(choices[role])}, {state}")
            if not changed:
                break
        if not best.feasible and not self.offset_alone_missed(best):
            raise SizingError(f"infeasible specification: {best.reason}")
        return choices, design, best

    def offset_alone_missed(self, verdict):
        """Whether the raw-offset sizing missed its offset and kept every other row."""
        return (self.objective == "raw-offset" and not verdict.feasible and verdict.largest == 0
                and verdict.shortfall == 0 and verdict.offset_shortfall > 0)

    @staticmethod
    def describe_choice(choice):
        if choice.current_a:
            return f"{choice.current_a * 1e6:g} uA"
        if choice.fingers:
            return f"W {choice.w_um:g} um x {choice.fingers}, L {choice.l_um:g} um"
        if not choice.w_um:
            return f"L {choice.l_um:g} um"
        return f"W {choice.w_um:g} um, L {choice.l_um:g} um, gm/ID {choice.gm_id:g}"


class BiasModel:
    """The constant-gm cell as the sizer sees it: its sizes, and its current at each corner by either drift."""

    def __init__(self, kit, tables, sizes, notes=()):
        from . import bias

        self.module = bias
        self.kit = kit
        self.tables = tables
        self.cell = sizes
        self.notes = list(notes)
        self.cache = {}
        self.branches = {}
        self.typical_a = self.current_a(corner_named("tt"), "card")

    @classmethod
    def design(cls, kit, tables, sink, tail, current_a, gm_id_n, gm_id_p, diode_fingers=None):
        from . import bias

        notes = []
        sizes = bias.design_bias(kit, tables, sink.sizes(), tail.sizes(), current_a, gm_id_n=gm_id_n, gm_id_p=gm_id_p,
                                 progress=notes.append, diode_fingers=diode_fingers)
        return cls(kit, tables, sizes, notes)

    def _solve(self, corner, drift):
        key = (corner.name, drift)
        if key not in self.cache:
            args = (self.kit, self.tables, self.cell, corner.point, corner.temp_c, corner.passives, drift)
            solved = self.module.operating_point(*args, vdd=corner.supply_v(self.kit), branches=self.branches)
            self.cache[key] = (solved.current_a, solved.supply_a)
        return self.cache[key]

    def current_a(self, corner, drift):
        return self._solve(corner, drift)[0]

    def supply_current_a(self, corner, drift):
        return self._solve(corner, drift)[1]

    def factors(self, corner):
        return {drift: self.current_a(corner, drift) / self.typical_a for drift in ("card", "ngspice")}

    def sizes(self, design):
        return self.cell

    def finger_a(self, name):
        return self.module.finger_current_a(self.cell, name)


class ClockModel:
    """The clock generator's fixed sizes and its supply current at a corner, off current included."""

    def __init__(self, kit, tables, spec, load_f):
        from . import clock
        from .schematic import clock_gen

        self.module = clock
        self.kit = kit
        self.tables = tables
        self.clk_hz = spec.clk_mhz * 1e6
        self.load_f = load_f
        self.cell = clock_gen.sizes(kit)
        self.cache = {}

    def sizes(self):
        return self.cell

    def supply_current_a(self, corner):
        if corner.name not in self.cache:
            self.cache[corner.name] = self.module.supply_current_a(
                self.kit, self.tables, self.cell, self.load_f, corner.supply_v(self.kit), corner.point, self.clk_hz)
        return self.cache[corner.name]

    def gap_s(self, corner):
        key = ("gap", corner.name)
        if key not in self.cache:
            self.cache[key] = self.module.gap_s(self.kit, self.tables, self.cell, self.load_f,
                                                corner.supply_v(self.kit), corner.point)
        return self.cache[key]


def layout_area(kit, cells):
    """The drawn area of the whole macro from the layout generator's footprint functions."""
    from .layout.cells import footprint

    box = footprint(kit, "chopamp", cells)
    return box.width * box.height


def _worst(values, greater_is_better=True):
    """The worst of (key, value) pairs, the least where greater is better and the greatest otherwise."""
    pick = min if greater_is_better else max
    return pick(values, key=lambda item: item[1])


def figures(sizer, design, verdict):
    """Predicted figures of a judged design: each row at its worst corner and drift, with the detail."""
    boost.check([placement for _, _, placement in verdict.placements])
    found = {"corners": {}}
    for (name, drift), loop_figures in verdict.loops.items():
        found["corners"].setdefault(name, {})[drift] = {
            "gain_db": loop_figures.gain_db,
            "ugb_mhz": loop_figures.ugb_hz / 1e6,
            "phase_margin_deg": loop_figures.phase_margin_deg,
            "gain_margin_db": loop_figures.gain_margin_db if math.isfinite(loop_figures.gain_margin_db) else None,
        }
    for row in ("gain_db", "ugb_mhz", "phase_margin_deg"):
        where, value = _worst([((name, drift), figures[row]) for name, drifts in found["corners"].items()
                               for drift, figures in drifts.items()])
        found[row] = {"value": value, "corner": where[0], "drift": where[1]}
    margins = [((name, drift), f["gain_margin_db"]) for name, drifts in found["corners"].items()
               for drift, f in drifts.items() if f["gain_margin_db"] is not None]
    if margins:
        where, value = _worst(margins)
        found["gain_margin_db"] = {"value": value, "corner": where[0], "drift": where[1]}
    else:
        found["gain_margin_db"] = {"value": None, "corner": "", "drift": ""}
    where, value = _worst(list(verdict.supply.items()), greater_is_better=False)
    found["supply_current_ua"] = {"value": value * 1e6, "corner": where[0], "drift": where[1]}
    found["supply_current_tt_ua"] = verdict.supply[("tt", "card")] * 1e6
    found["core_current_tt_ua"] = design.supply_current_a() * 1e6
    headroom = {}
    for (name, drift), state in verdict.states.items():
        device, node, margin = state.least_margin()
        if name not in headroom or margin < headroom[name]["margin_v"]:
            headroom[name] = {"margin_v": margin, "node": node, "device": device, "drift": drift,
                              "nodes": {k: round(v, 4) for k, v in state.nodes.items()},
                              "switch_drop_mv": {k: round(v * 1e3, 2) for k, v in state.switch_drop_v.items()}}
    found["headroom"] = headroom
    found["operating_points"] = {}
    for (name, drift), state in verdict.states.items():
        found["operating_points"].setdefault(name, {})[drift] = {
            "nodes": {k: round(v, 4) for k, v in state.nodes.items()},
            "saturation_v": {k: round(d.saturation_v, 4) for k, d in state.devices.items()},
            "margin_v": {k: round(d.margin_v, 4) for k, d in state.devices.items()},
        }
    found["placements"] = [
        {"corner": name, "drift": drift, "amp": p.amp, "f3_hz": p.f3_hz, "f5_hz": p.f5_hz, "f4_hz": p.f4_hz,
         "f6_hz": p.f6_hz, "low_ratio": p.low_ratio, "high_ratio": p.high_ratio}
        for name, drift, p in verdict.placements
    ]

    found["offset"] = offset_figures(verdict.offsets)

    # the planted fault cuts the load cascodes to the device minimum where gain binds
    corner = corner_named(found["gain_db"]["corner"])
    drift = found["gain_db"]["drift"]
    groups = dict(design.groups)
    pcasc = groups["pcasc"]
    groups["pcasc"] = replace(pcasc, l_um=sizer.kit.minimum_length_um(pcasc.device))
    faulted = replace(design, groups=groups)
    state = operating_point(sizer.kit, sizer.tables, faulted, corner, sizer.kit_spec, sizer.factors(corner, design)[drift])
    found["faulted_gain_db"] = {"value": loop(sizer.kit, sizer.tables, faulted, state, sizer.load_f).gain_db,
                                "corner": corner.name, "drift": drift, "l_um": groups["pcasc"].l_um}
    return found


def offset_figures(offsets):
    """The offset predictions at the typical corner in uV, term by term, with the raw-offset limits."""
    raw, residual = offsets["raw"], offsets["residual"]
    name, bound = offsets["bound"]
    return {
        "raw_sigma_uv": raw.sigma_v * 1e6,
        "raw_three_sigma_uv": raw.three_sigma_v * 1e6,
        "raw_linear_uv": raw.linear_v * 1e6,
        "raw_terms_uv": {term.name: term.sigma_v * 1e6 for term in raw.terms},
        "chopped_three_sigma_uv": residual.three_sigma_v * 1e6,
        "chopped_sigma_uv": residual.sigma_v * 1e6,
        "chopped_mean_uv": residual.mean_v * 1e6,
        "chopped_terms_uv": {term.name: (term.mean_v if term.name == "finite gain" else term.sigma_v) * 1e6
                             for term in residual.terms},
        "raw_limits_uv": {limit: value * 1e6 for limit, value in offsets["limits"].items()},
        "raw_bound": {"name": name, "value_uv": bound * 1e6},
        "coefficients": offsets["coefficients"],
        "gap_ns": offsets["gap_s"] * 1e9,
    }


def report(sizer, design, verdict, found, area):
    aim = "least area" if sizer.objective == "area" else "least area at a raw offset of its own"
    counts = sizer.counts
    lines = [f"chopamp on {sizer.kit.value}, sized for {aim} ({counts['judged']} of {counts['tried']} candidates "
             f"judged, {counts['operating_points']} operating points solved)", ""]
    lines.append(f"{'group':<12} {'device':<14} {'finger W':>8} {'L':>6} {'fingers':>7} {'current':>9} {'gm/ID':>6}")
    state = verdict.states[("tt", "card")]
    gm_id = {name.rsplit("_", 1)[0] if name.endswith(("_l", "_r")) else name: d.gm_id for name, d in state.devices.items()}
    for role, group in design.groups.items():
        current = design.current_a(role) if role != "switch_in" else 0.0
        lines.append(
            f"{role:<12} {group.device:<14} {group.w_um:>6g} um {group.l_um:>4g} um {group.fingers:>7d} "
            f"{current * 1e6:>6.1f} uA {gm_id.get(role, float('nan')):>6.1f}"
        )
    for name, side in design.caps_um.items():
        lines.append(f"{name:<12} {sizer.capacitor:<14} {side:>6g} um x {side:g} um")
    lines.append("")
    lines.append("predicted at the CI corners and the crossings (card drift / ngspice drift where they differ)")
    for name, drifts in found["corners"].items():
        for drift, f in drifts.items():
            margin = "none" if f["gain_margin_db"] is None else f"{f['gain_margin_db']:.1f} dB"
            lines.append(f"  {name:<8} {drift:<8} gain {f['gain_db']:.1f} dB, ugb {f['ugb_mhz']:.1f} MHz, "
                         f"phase margin {f['phase_margin_deg']:.1f} deg, gain margin {margin}")
    lines.append(f"supply current {found['supply_current_tt_ua']:.1f} uA at tt, worst {found['supply_current_ua']['value']:.1f} uA "
                 f"at {found['supply_current_ua']['corner']} ({found['supply_current_ua']['drift']} drift)")
    lines.append("")
    lines.append("boost placement at tt (beta*f5 < f4 < f6)")
    for p in found["placements"]:
        if p["corner"] == "tt" and p["drift"] == "card":
            lines.append(f"  {p['amp']:<9} f3 {p['f3_hz'] / 1e3:.3g} kHz, f5 {p['f5_hz'] / 1e6:.3g} MHz, f4 {p['f4_hz'] / 1e6:.3g} MHz, "
                         f"f6 {p['f6_hz'] / 1e6:.3g} MHz, f4/(beta f5) {p['low_ratio']:.2f}, f6/f4 {p['high_ratio']:.2f}")
    lines.append("")
    lines.append("least saturation margin (the chopper switches' drops counted)")
    for name, h in found["headroom"].items():
        lines.append(f"  {name:<24} {h['margin_v'] * 1e3:6.0f} mV at {h['node']}")
    lines.append(f"crossings held by the search: {', '.join(found['crossings_held']) or 'none'}")
    if found["crossings_missed"]:
        lines.append(f"crossings missed: {', '.join(found['crossings_missed'])}")
    o = found["offset"]
    lines.append("")
    lines.append("input offset at tt, 1 sigma of each term")
    lines.append("  raw: " + ", ".join(f"{name} {value:.0f} uV" for name, value in o["raw_terms_uv"].items()))
    lines.append(f"  raw sigma {o['raw_sigma_uv']:.0f} uV (root-sum-square), linear sum {o['raw_linear_uv']:.0f} uV "
                 f"(an upper bound only), 3 sigma {o['raw_three_sigma_uv']:.0f} uV")
    lines.append("  raw 3 sigma limits: " + ", ".join(f"{name} {value:.0f} uV" for name, value in o["raw_limits_uv"].items())
                 + f"; the {o['raw_bound']['name']} binds")
    lines.append("  chopped: " + ", ".join(f"{name} {value:.1f} uV" for name, value in o["chopped_terms_uv"].items()))
    lines.append(f"  chopped 3 sigma {o['chopped_three_sigma_uv']:.0f} uV, mean {o['chopped_mean_uv']:.1f} uV")
    f = found["faulted_gain_db"]
    lines.append("")
    lines.append(f"gain with the load cascodes cut to L = {f['l_um']:g} um: {f['value']:.1f} dB at {f['corner']}, "
                 f"against {found['gain_db']['value']:.1f} dB as sized")
    lines.append(f"area {area:.0f} um2")
    return lines


def reference_current(sink_finger_a, tail_finger_a, low=0.6 * REFERENCE_A, high=1.5 * REFERENCE_A):
    """A reference that whole diode fingers of the sink and of the tail both carry at the core's densities.

    The diode finger counts are whole numbers, so the reference is picked where the sink's count times
    its finger current comes nearest to a whole number of tail fingers, nearest the budget's value.
    """
    best = None
    for count in range(1, 64):
        reference = count * sink_finger_a
        if not low <= reference <= high:
            continue
        tail_fingers = max(1, round(reference / tail_finger_a))
        error = abs(tail_fingers * tail_finger_a / reference - 1)
        key = (round(error, 3), abs(reference - REFERENCE_A))
        if best is None or key < best[0]:
            best = (key, (reference, count, tail_fingers))
    if best is None:
        raise SizingError(f"no whole number of sink fingers of {sink_finger_a * 1e6:.3g} uA makes a bias reference "
                          f"between {low * 1e6:.3g} and {high * 1e6:.3g} uA")
    return best[1]


def realize(sizer, design, verdict, crossings=CROSSINGS):
    """The bias cell for the sized core, and the core's currents as its mirrors then set them.

    All currents follow the cell's reference, so a slow unity-gain frequency is mended by raising it.
    """
    least = sizer.spec.rows["ugb_mhz"] * sizer.spec.margins["ugb_ratio"] * 1e6
    g = design.groups
    reference, sink_count, tail_count = reference_current(design.sink_a / g["sink"].fingers,
                                                           design.tail_a / g["tail"].fingers)
    # the diodes take the gm/ID that the sized sinks and tail reach, so that their current per finger is the core's
    typical = verdict.states[("tt", "card")].devices
    for _ in range(5):
        model = BiasModel.design(sizer.kit, sizer.tables, g["sink"], g["tail"], reference,
                                 gm_id_n=typical["sink"].gm_id, gm_id_p=typical["tail"].gm_id,
                                 diode_fingers=(sink_count, tail_count))
        tail_a = model.finger_a("diode_p") * g["tail"].fingers
        sink_a = model.finger_a("diode_n") * g["sink"].fingers
        if not sink_a > tail_a / 2:
            raise SizingError("the bias leaves the branches no current: the sinks carry less than half the tail")
        sizer.bias = model
        realized = sizer.place_caps(replace(design, tail_a=tail_a, branch_a=sink_a - tail_a / 2))
        verdict = sizer.judge(realized, crossings)
        slowest = min((f.ugb_hz for f in verdict.loops.values()), default=0.0)
        if slowest >= least:
            return realized, verdict
        reference *= least / slowest * 1.02
    return realized, verdict


def search_and_realize(sizer, crossings, start=None, passes=None):
    """A search and the bias cell of its result, repeated on the new cell's corner factors until it holds."""
    choices = start
    for _ in range(3):
        if choices is None:
            # The offsets are left out until every other row holds, because from the first choices a
            # search led by the largest miss trades every other row away against the raw offset.
            sizer.hold_offsets = False
            try:
                choices, _, _ = sizer.search(crossings=crossings)
            finally:
                sizer.hold_offsets = True
            sizer.progress("every row but the offsets held, the offsets are held from here")
        # The bias cell's whole diode fingers move the realized currents by a few percent from the
        # searched ones, and the offsets with them, so the search holds the offsets 5% tighter.
        sizer.offset_tightening = SEARCH_TIGHTENING
        try:
            choices, design, verdict = sizer.search(start=choices, passes=passes, crossings=crossings)
        finally:
            sizer.offset_tightening = 1.0
        searched = design
        design, verdict = realize(sizer, design, verdict, crossings)
        sizer.progress(f"bias cell sized: tail {searched.tail_a * 1e6:.1f} -> {design.tail_a * 1e6:.1f} uA, branch "
                       f"{searched.branch_a * 1e6:.1f} -> {design.branch_a * 1e6:.1f} uA, {verdict.reason or 'every row kept'}")
        if verdict.feasible or sizer.offset_alone_missed(verdict):
            return choices, design, verdict
        # the next search takes the branch current that this bias cell's mirrors gave
        sizer.branch_ratio = 2 * design.branch_a / design.tail_a
    raise SizingError(f"infeasible specification once the bias cell is sized: {verdict.reason}")


def size_chopamp(spec, kit=Kit.SKY130, objective="area", tables=None, progress=None, bias=None, clock=None,
                 area=None, mismatch=None, start=None, held=None, hold_misses=False):
    """Size every device of chopamp for least area; returns the devices, the predicted figures and the area.

    start, the choices of an earlier sizing, lets the search begin there instead of the first choices.
    held gives the crossings that the search holds, those of the specification by default, and
    hold_misses adds rounds that hold the crossings that the sizing misses as well.
    """
    if objective not in OBJECTIVES:
        raise SizingError(f"unknown objective '{objective}', known are {', '.join(OBJECTIVES)}")
    if not isinstance(kit, Kit):
        raise SizingError(f"kit must be a Kit, got {kit!r}")
    tables = tables if tables is not None else Tables.load(kit)
    sizer = Sizer(spec, kit, tables, bias=bias, clock=clock, area=area or layout_area, progress=progress,
                  mismatch=mismatch, objective=objective)
    if sizer.clock is None:
        sizer.clock = ClockModel(kit, tables, spec, CHOPPER_GATE_F)
    if sizer.bias is None:
        # the search runs on the corner factors of a first bias cell, and the sized core gets its own at the end
        first = sizer.first_choices()
        seed = sizer.build(first, FIRST_TAIL_A)
        sizer.bias = BiasModel.design(kit, tables, seed.groups["sink"], seed.groups["tail"], REFERENCE_A,
                                      first["sink"].gm_id, first["tail"].gm_id)
    if held is None:
        held = tuple(corner_named(name) for name in spec.held_crossings)
    if objective == "raw-offset" and start is not None:
        # Started from a chopped sizing, the raw-offset search keeps that sizing's bias cell,
        # currents and held crossings, because it is printed for its area alone, and a new bias
        # cell per search would only repeat the search.
        choices, design, verdict = sizer.search(start=start, crossings=held)
        return finish(sizer, choices, design, verdict, held)
    return finish(sizer, *hold_crossings(sizer, start, held, ROUNDS if hold_misses else 1))


def hold_crossings(sizer, start=None, held=(), rounds=1):
    """The sizing of the search that holds the CI corners and the crossings held, judged at every crossing.

    With more rounds, each later round starts from the last sizing found and holds one crossing more,
    the one that this sizing misses by least. A crossing that no search holds so is left out from
    then on. The rounds end once the sizing found misses no crossing but those left out.
    """
    left_out = set()
    choices = start
    found = None
    adding = ()
    for _ in range(rounds):
        trying = held + adding
        try:
            choices, design, verdict = search_and_realize(sizer, trying, start=choices,
                                                          passes=ADDED_PASSES if found else None)
        except SizingError as error:
            if found is None:
                raise
            sizer.progress(f"no sizing holds {adding[0].name} as well: {error}")
            left_out.add(adding[0].name)
            choices, _, full, _, sizer.bias, sizer.branch_ratio = found
        else:
            held = trying
            full = sizer.judge(design, CROSSINGS)
            found = (choices, design, full, held, sizer.bias, sizer.branch_ratio)
        names = {corner.name for corner in held} | left_out
        missed = sorted((amount, name) for name, amount in full.missed_at.items()
                        if name in CROSSING_NAMES and name not in names)
        if not missed:
            break
        adding = (corner_named(missed[0][1]),)
        sizer.progress(f"the sizing misses {len(missed)} crossings, {missed[0][1]} held from here")
    choices, design, full, held, sizer.bias, sizer.branch_ratio = found
    return choices, design, full, held


def size_and_compare(spec, kit=Kit.SKY130, progress=None, hold_misses=False):
    """The chopped sizing and the raw-offset sizing of the same specification, as saa-size chopamp makes them.

    The raw-offset sizing is sized by the same search from the chopped sizing's choices and bias cell,
    and priced by the same footprint functions, for the area that chopping saves.
    """
    tables = Tables.load(kit)
    result = size_chopamp(spec, kit=kit, objective="area", tables=tables, progress=progress, hold_misses=hold_misses)
    raw = size_chopamp(spec, kit=kit, objective="raw-offset", tables=tables, progress=progress, start=result.choices,
                       bias=result.bias, held=result.held)
    return result, raw


def finish(sizer, choices, design, verdict, held):
    """The result of a sized design: its cells, predicted figures, area and report."""
    cells = sizer.cells(design)
    found = figures(sizer, design, verdict)
    found["crossings_missed"] = [corner.name for corner in CROSSINGS if corner.name in verdict.missed_at]
    found["crossings_met"] = not found["crossings_missed"]
    found["crossings_held"] = [corner.name for corner in held]
    found["offset_met"] = not sizer.offset_alone_missed(verdict)
    total = sizer.area_of(design)
    lines = report(sizer, design, verdict, found, total) + sizer.bias.notes
    return Result(sizer.kit, design, cells, total, found, verdict, lines, choices, sizer.bias, dict(sizer.counts),
                  held)
