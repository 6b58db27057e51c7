import bisect
import math
import time
import zipfile
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .corners import PROCESSES, point_name
from .devices import Mosfet
from .files import replace, write_text
from .kits import Kit, KitError
from .netlist import mosfet_line
from .raw import RawError, read_raw
from . import spice

BOLTZMANN_V_PER_K = 8.617333262e-5
FORMAT = "saa-size gm/ID table 2"
DEFAULT_ROOT = Path("build/tables")
QUANTITIES = ("id_w", "gm_id", "gm_gds", "cgg_w", "vt", "vdsat")
AXES = ("finger_widths_um", "lengths_um", "vsb", "vds", "vgs")

# what a lookup returns beside gm/ID, every stored quantity and the gate voltage
LOOKED_UP = tuple(name for name in QUANTITIES if name != "gm_id") + ("vgs",)


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    temp_c: float

    @property
    def thermal_voltage(self):
        return BOLTZMANN_V_PER_K * (self.temp_c + 273.15)


# every process at the three temperatures of the specification, named as corners.py names them
POINTS = tuple(
    Point(point_name(process, temp_c), process, temp_c) for process in PROCESSES for temp_c in (27.0, -40.0, 125.0)
)

# ihp-sg13g2 has no crossing grid yet, so its tables keep the points of its three corners and the
# two slow and fast extremes
KIT_POINTS = {
    Kit.SKY130: tuple(point.name for point in POINTS),
    Kit.SG13G2: ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"),
}


@dataclass(frozen=True)
class Grid:
    name: str
    finger_widths_um: tuple
    lengths_um: tuple
    vgs_count: int
    vds_count: int
    vsb: tuple

    def lengths_for(self, kit, device):
        # the device minimum always leads, whatever the grid lists below it
        minimum = kit.minimum_length_um(device)
        return (minimum,) + tuple(length for length in self.lengths_um if length > minimum + 1e-9)

    def vgs(self, kit):
        return np.linspace(0.0, _high_supply(kit), self.vgs_count)

    def vds(self, kit):
        return _high_supply(kit) * np.arange(1, self.vds_count + 1) / self.vds_count


_LENGTHS_UM = (0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)

# VDS steps of 90 mV on sky130A and 60 mV on ihp-sg13g2 put half the supply on the grid
GRIDS = {
    Kit.SKY130: {
        "full": Grid("full", (1.0, 2.0, 4.0), _LENGTHS_UM, 100, 22, (0.0, 0.2, 0.4, 0.6, 0.8)),
        "reduced": Grid("reduced", (1.0, 2.0), (1.0,), 34, 4, (0.0, 0.4)),
    },
    Kit.SG13G2: {
        "full": Grid("full", (1.0, 2.0, 4.0), _LENGTHS_UM, 89, 22, (0.0, 0.15, 0.3, 0.45, 0.6)),
        "reduced": Grid("reduced", (1.0, 2.0), (1.0,), 23, 4, (0.0, 0.3)),
    },
}

def _high_supply(kit):
    return round(kit.supply_range_v[1], 3)


def grid_for(kit, name):
    try:
        return GRIDS[kit][name]
    except KeyError:
        known = ", ".join(GRIDS[kit])
        raise TableError(f"no grid '{name}' for {kit.value}, known grids are {known}") from None


def points_for(kit, names=None):
    """The points that a kit's tables hold by default, or those named."""
    if names is None:
        names = KIT_POINTS[kit]
    chosen = []
    for name in names:
        matches = [point for point in POINTS if point.name == name]
        if not matches:
            known = ", ".join(point.name for point in POINTS)
            raise TableError(f"no process and temperature point '{name}', known are {known}")
        chosen.append(matches[0])
    return tuple(chosen)


@dataclass(frozen=True)
class OperatingPoint:
    gm_id: float
    id_w: float
    gm_gds: float
    cgg_w: float
    vt: float
    vgs: float
    vdsat: float


def bracket(axis, value, what, logarithmic=False):
    # indices and weights of the grid values around value, which must lie on the grid's span
    tolerance = 1e-9 * max(1.0, abs(float(axis[-1])))
    if not axis[0] - tolerance <= value <= axis[-1] + tolerance:
        raise TableError(f"{what} of {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    upper = bisect.bisect_left(axis, value)
    for index in (upper - 1, upper):
        if 0 <= index < len(axis) and abs(axis[index] - value) <= tolerance:
            return [(index, 1.0)]
    lower = upper - 1
    low, high, at = float(axis[lower]), float(axis[upper]), float(value)
    if logarithmic:
        low, high, at = math.log(low), math.log(high), math.log(at)
    fraction = (at - low) / (high - low)
    return [(lower, 1.0 - fraction), (upper, fraction)]


def _crossing(gm_id, target):
    # The highest VGS at which gm/ID still reaches the target. pfet_01v8 has a shoulder near its
    # threshold where gm/ID rises again with VGS, so a lower crossing can exist too; the highest
    # one is the strong-inversion side and carries the most current.
    reached = np.flatnonzero(gm_id >= target)
    if not reached.size:
        return None
    index = int(reached[-1])
    if index == len(gm_id) - 1:
        return (index, 0.0) if gm_id[index] == target else None
    return index, float((gm_id[index] - target) / (gm_id[index] - gm_id[index + 1]))


@dataclass(frozen=True)
class OperatingPoints:
    gm_id: np.ndarray
    id_w: np.ndarray
    gm_gds: np.ndarray
    cgg_w: np.ndarray
    vt: np.ndarray
    vgs: np.ndarray
    vdsat: np.ndarray


def _batch_columns(points, **columns):
    # batch arguments as arrays
    count = len(points)
    if not count:
        raise TableError("the batch is empty, it needs at least one point name with its biases")
    arrays = []
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (count,):
            raise TableError(f"{name} must hold one value per point name, {count} in all, but has shape {values.shape}")
        arrays.append(values)
    return arrays


def _is_scalar(value):
    # np.ndim makes an array of a plain number first, so plain numbers skip it
    return isinstance(value, float | int) or np.ndim(value) == 0


def _sizes(points, finger_width_um, l_um):
    # one width and L for the batch, else a column of each
    if _is_scalar(finger_width_um) and _is_scalar(l_um):
        return float(finger_width_um), float(l_um)
    count = len(points)
    if _is_scalar(finger_width_um):
        finger_width_um = np.full(count, float(finger_width_um))
    if _is_scalar(l_um):
        l_um = np.full(count, float(l_um))
    return _batch_columns(points, finger_width_um=finger_width_um, l_um=l_um)


def _raise_first(single, first):
    # Run the single lookups up to the first known failure and let them raise. One before it can
    # fail on a check that the batch had not reached yet, and then its message is the one to give.
    method, points, *columns = single
    for k in range(first + 1):
        method(points[k], *(float(values[k]) if isinstance(values, np.ndarray) else values for values in columns))
    raise TableError(f"element {first} of the batch fails, but its single lookup does not")


def _position_tables(axis, stride):
    # bracket() by searchsorted position
    tolerance = 1e-9 * max(1.0, abs(float(axis[-1])))
    index = np.arange(axis.size + 1)

    # Put sentinels a span and a volt beyond both ends, so that the differences stay finite for
    # values far off the axis, and give them the offsets of the end values.
    gap = 1.0 + axis[-1] - axis[0]
    low = np.concatenate(([axis[0] - gap], axis))
    high = np.concatenate((axis, [axis[-1] + gap]))
    return {
        "low": low,
        "high": high,
        "span": high - low,
        "tolerance": np.full(index.size, tolerance),
        "least": np.full(index.size, axis[0] - tolerance),
        "greatest": np.full(index.size, axis[-1] + tolerance),
        "below": np.maximum(index - 1, 0) * stride,
        "above": np.minimum(index, axis.size - 1) * stride,
    }


class _Batches:
    """Lookup arrays of one table for batches, each step a fixed few numpy calls.

    Every element takes two VSB and two VDS neighbours. A value on a grid point takes that point
    with weight one and a neighbour with weight zero, and terms of zero leave the sums unchanged.
    The L neighbours are shared by the batch, or found per element when each has its own width and L.
    The sums and products keep the order of the single lookup, so the results match it bit for bit.
    """

    def __init__(self, table):
        self.table = table
        stack = table._stacked
        _, widths, lengths, vsbs, vdss, quantities, columns = stack.shape

        # blocks of quantities along VGS
        self.flat = stack.reshape(-1)
        self.block_size = quantities * columns
        self.pair_starts = (np.arange(quantities)[:, None] * columns + np.arange(2)).reshape(-1, 1, 1)
        self.point_starts = {
            point.name: number * widths * lengths * vsbs * vdss for number, point in enumerate(table.points)
        }
        self.width_stride, self.length_stride = lengths * vsbs * vdss, vsbs * vdss
        self.shared = {}
        self.row_starts = {}

        # widths and L per element
        self.widths = table.finger_widths_um[:, None]
        self.length_positions = _position_tables(table.lengths_um, self.length_stride)
        self.log_lengths = np.array([math.log(length) for length in table.lengths_um.tolist()])

        # Read each log ID/W row with one column more, which the blend overwrites with inf. Rows
        # that never fall need no running maximum, and a blend of them with weights of zero or more
        # never falls either, since rounding keeps the order of products and sums.
        self.rows = stack.reshape(-1, quantities * columns)[:, : columns + 1]
        self.never_falls = np.all(np.diff(self.rows[:, :columns], axis=-1) >= 0, axis=-1)
        self.none_fall = bool(self.never_falls.all())

        # VSB then VDS positions
        vsb, vds = _position_tables(table.vsb, vdss), _position_tables(table.vds, 1)
        self.vds_start = vsbs + 1
        self.positions = {name: np.concatenate((vsb[name], vds[name])) for name in vsb}
        self.neighbours = np.stack((self.positions.pop("below"), self.positions.pop("above")))

        # interpolation along VGS
        self.column_of = np.maximum(np.arange(columns + 1) - 1, 0)
        self.gate_low = table.vgs[self.column_of]
        self.gate_span = np.diff(table.vgs)[np.minimum(self.column_of, columns - 2)]

        # inverse along VGS
        self.gate_below = np.concatenate((table.vgs[:1], table.vgs))
        self.gate_step = np.concatenate(([0.0], np.diff(table.vgs), [0.0]))

    def shared_places(self, finger_width_um, l_um):
        # width and length offsets
        key = (finger_width_um, l_um)
        if key not in self.shared:
            w = self.table.width_index(finger_width_um)
            lengths = bracket(self.table.lengths_um, l_um, "L", logarithmic=True)
            starts = np.array([w * self.width_stride + l * self.length_stride for l, _ in lengths])
            self.shared[key] = starts[:, None], [weight for _, weight in lengths]
        return self.shared[key]

    def element_places(self, widths, lengths):
        # width offsets
        matches = np.abs(self.widths - widths) <= 1e-9
        starts = matches.argmax(axis=0) * self.width_stride

        # L grid hits within tolerance
        upper = self.table.lengths_um.searchsorted(lengths)
        positions = self.length_positions
        tolerance = positions["tolerance"][upper]
        on_below = lengths - positions["low"][upper] <= tolerance
        on_grid = on_below | (positions["high"][upper] - lengths <= tolerance)
        inside = (positions["least"][upper] <= lengths) & (lengths <= positions["greatest"][upper])
        fits = matches.any(axis=0) & inside

        # one length when every L lies on the grid
        below, above = positions["below"][upper], positions["above"][upper]
        nearest = np.where(on_below, below, above)
        if on_grid.all():
            return ((starts + nearest)[None, :], [1.0]), fits

        # Pair an element on the grid with its own curve at weight zero, not with a neighbour. Its
        # current is then in reach on both, and the zero term leaves even a signed zero unchanged.
        # Take the logs with math.log, as bracket() does, since np.log can differ in the last bit.
        between = fits & ~on_grid
        lower = upper[between] - 1
        at = np.array([math.log(length) for length in lengths[between].tolist()])
        fraction = np.zeros(lengths.size)
        fraction[between] = (at - self.log_lengths[lower]) / (self.log_lengths[lower + 1] - self.log_lengths[lower])
        offsets = np.where(on_grid, nearest, (below, above))
        return (starts + offsets, np.array((1.0 - fraction, fraction))), fits

    def locate(self, points, vds, vsb):
        # points and axis positions
        starts = [self.point_starts.get(name, -1) for name in points]
        known = -1 not in starts
        starts = np.array(starts)
        values = np.concatenate((vsb, vds))
        upper = np.concatenate((self.table.vsb.searchsorted(vsb), self.table.vds.searchsorted(vds) + self.vds_start))
        positions = self.positions

        # grid hits within tolerance
        tolerance = positions["tolerance"][upper]
        below = values - positions["low"][upper]
        on_below = below <= tolerance
        on_above = positions["high"][upper] - values <= tolerance

        inside = (positions["least"][upper] <= values) & (values <= positions["greatest"][upper])
        return starts, known, inside, upper, below, on_below, on_above

    def places(self, lengths, located):
        # block indices and weights
        starts, _, _, upper, below, on_below, on_above = located
        fraction = below / self.positions["span"][upper]
        fraction[on_above] = 1.0
        fraction[on_below] = 0.0
        pair = np.array((1.0 - fraction, fraction))
        offsets = self.neighbours[:, upper]
        count = starts.size
        blocks = (lengths[0] + starts) + (offsets[:, None, :count] + offsets[None, :, count:])[:, :, None]
        return blocks, pair[:, None, :count] * pair[None, :, count:]

    def rising(self, blocks, weights):
        # Blend the log ID/W rows one corner at a time, in place. Whole batches of rows run to
        # megabytes, and fewer and smaller temporaries make the blend faster.
        rising = self.rows[blocks[0, 0]]
        rising *= weights[0, 0, :, None]
        for corner in ((0, 1), (1, 0), (1, 1)):
            part = self.rows[blocks[corner]]
            part *= weights[corner][:, None]
            rising += part
        rising[..., -1] = np.inf
        if not (self.none_fall or self.never_falls[blocks].all()):
            np.maximum.accumulate(rising[..., :-1], axis=-1, out=rising[..., :-1])
        return rising

    @staticmethod
    def counts(rising, target):
        # Count the points at or below the target by the first one above it. np.interp finds its
        # interval so on a row that stays flat, and the inf column is always above.
        return (rising > target[:, None]).argmax(axis=-1)

    def invert(self, rising, target, count):
        # np.interp over every row
        if count.shape not in self.row_starts:
            self.row_starts[count.shape] = np.arange(0, rising.size, rising.shape[-1]).reshape(count.shape)
        after = self.row_starts[count.shape] + count
        flat = rising.reshape(-1)
        low = flat[after - 1]

        # Past the last point the inf column and a zero step leave the last gate voltage, which is
        # what np.interp returns there.
        slope = self.gate_step[count] / (flat[after] - low)
        return slope * (target - low) + self.gate_below[count]

    def at_vgs(self, blocks, weights, vgs):
        # both columns of every quantity
        position = self.table.vgs.searchsorted(vgs, side="right")
        starts = blocks * self.block_size + self.column_of[position]
        parts = weights[:, :, None, None, :] * self.flat.take(self.pair_starts + starts[:, :, None], mode="clip")
        pairs = (parts[0, 0] + parts[0, 1] + parts[1, 0] + parts[1, 1]).reshape(-1, 2, *vgs.shape)
        lower, upper = pairs[:, 0], pairs[:, 1]

        # At the last point the upper column runs into the next block, or off the end of the table,
        # where take clips it. A step of zero drops it out, as on every grid point.
        low = self.gate_low[position]
        step = vgs - low

        # _at_vgs multiplies the gate voltage by (high - low) / (high - low), which is exactly one
        return (upper - lower) / self.gate_span[position] * step + lower, step + low

    @staticmethod
    def operating_points(length_weights, values, gates):
        # Sum over lengths, skipping a shared weight of one. The gate voltage starts from its first
        # term, not from 0.0 as in _operating_point, which leaves a sum of zero or more unchanged.
        total = gate = None
        for number, weight in enumerate(length_weights):
            if isinstance(weight, float) and weight == 1.0:
                part, gate_part = values[:, number], gates[number]
            else:
                part, gate_part = weight * values[:, number], weight * gates[number]
            total = part if total is None else total + part
            gate = gate_part if gate is None else gate + gate_part

        found = dict(zip(QUANTITIES, total))
        found["id_w"] = np.array([math.exp(value) for value in found["id_w"].tolist()])
        return OperatingPoints(vgs=gate, **found)


class DeviceTable:
    def __init__(self, kit, device, points, axes, data, grid="", generator="", source="memory"):
        self.kit = kit
        self.device = device
        self.points = tuple(points)
        self.grid = grid
        self.generator = generator
        self.source = source
        for name in AXES:
            setattr(self, name, np.asarray(axes[name], dtype=float))
        self.data = {name: np.asarray(data[name], dtype=float) for name in QUANTITIES}
        self._validate()

    def _fail(self, message):
        raise TableError(f"{self.source}: {message}")

    def _validate(self):
        if not isinstance(self.kit, Kit):
            self._fail(f"kit must be a Kit, got {self.kit!r}")
        try:
            self.kit.minimum_length_um(self.device)
        except KitError as error:
            self._fail(str(error))
        if not self.points or len({point.name for point in self.points}) != len(self.points):
            self._fail("the process and temperature points are missing or repeat")
        for point in self.points:
            try:
                self.kit.model_section(point.process)
            except KitError as error:
                self._fail(str(error))
        for name in AXES:
            axis = getattr(self, name)
            if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)):
                self._fail(f"axis {name} is empty or not a finite list")
            if np.any(np.diff(axis) <= 0):
                self._fail(f"axis {name} does not rise strictly")
        if self.finger_widths_um[0] <= 0 or self.vds[0] <= 0 or self.vsb[0] < 0 or self.vgs[0] < 0:
            self._fail("finger widths and VDS must be positive, VSB and VGS not negative")
        if self.lengths_um[0] < self.kit.minimum_length_um(self.device) - 1e-9:
            self._fail(f"L of {self.lengths_um[0]:g} um is below the minimum of {self.device}")

        shape = (len(self.points),) + tuple(getattr(self, name).size for name in AXES)
        for name, values in self.data.items():
            if values.shape != shape:
                self._fail(f"{name} has shape {values.shape}, the axes give {shape}")
            if not np.all(np.isfinite(values)):
                self._fail(f"{name} holds values that are not finite")
        for name in ("id_w", "cgg_w", "vdsat"):
            if np.any(self.data[name] <= 0):
                self._fail(f"{name} holds values that are not positive")

        # gm/ID of a MOSFET never passes 1/UT, the weak-inversion limit of an ideal slope factor
        for index, point in enumerate(self.points):
            values = self.data["gm_id"][index]
            limit = 1.0 / point.thermal_voltage
            greatest = float(values.max())
            if greatest > limit * (1 + 1e-6):
                w, l, s, d, g = np.unravel_index(int(np.argmax(values)), values.shape)
                self._fail(
                    f"gm/ID of {self.device} reaches {greatest:.3f} /V at {point.name}, above 1/UT = "
                    f"{limit:.3f} /V at {point.temp_c:g} C (W = {self.finger_widths_um[w]:g} um, "
                    f"L = {self.lengths_um[l]:g} um, VSB = {self.vsb[s]:g} V, VDS = {self.vds[d]:g} V, "
                    f"VGS = {self.vgs[g]:g} V)"
                )

    def point_index(self, name):
        for index, point in enumerate(self.points):
            if point.name == name:
                return index
        known = ", ".join(point.name for point in self.points)
        raise TableError(f"the {self.device} table has no point '{name}', it has {known}")

    def width_index(self, finger_width_um):
        found = np.flatnonzero(np.abs(self.finger_widths_um - finger_width_um) <= 1e-9)
        if not found.size:
            known = ", ".join(f"{w:g}" for w in self.finger_widths_um)
            raise TableError(
                f"finger width {finger_width_um:g} um of {self.device} is not tabled, the tabled widths are {known} um"
            )
        return int(found[0])

    @property
    def _stacked(self):
        # every quantity along VGS in one array, ID/W in log, so that a curve is one weighted sum
        if not hasattr(self, "_stack"):
            parts = [np.log(self.data[name]) if name == "id_w" else self.data[name] for name in QUANTITIES]
            self._stack = np.stack(parts, axis=-2)
        return self._stack

    def _curves(self, point, width, length, vsb_weights, vds_weights):
        stack = self._stacked
        total = None
        for s, vsb_weight in vsb_weights:
            for d, vds_weight in vds_weights:
                part = (vsb_weight * vds_weight) * stack[point, width, length, s, d]
                total = part if total is None else total + part
        curves = dict(zip(QUANTITIES, total))
        curves["vgs"] = self.vgs
        return curves

    def _places_of(self, point, finger_width_um, l_um, vds, vsb):
        # the point, width and length of a search repeat, so their indices are kept
        key = (point, finger_width_um, l_um)
        if not hasattr(self, "_places"):
            self._places = {}
            self._axes = {name: getattr(self, name).tolist() for name in ("vsb", "vds", "vgs")}
        if key not in self._places:
            self._places[key] = (self.point_index(point), self.width_index(finger_width_um),
                                 bracket(self.lengths_um, l_um, "L", logarithmic=True))
        p, w, lengths = self._places[key]
        vsb_weights = bracket(self._axes["vsb"], vsb, "VSB")
        vds_weights = bracket(self._axes["vds"], vds, "VDS")
        return p, w, lengths, vsb_weights, vds_weights

    def _corners(self, point, finger_width_um, l_um, vds, vsb):
        p, w, lengths, vsb_weights, vds_weights = self._places_of(point, finger_width_um, l_um, vds, vsb)
        return [(weight, self._curves(p, w, l, vsb_weights, vds_weights)) for l, weight in lengths]

    def _blend(self, place, weights, quantity=slice(None), columns=slice(None)):
        # the weighted sum over the VSB and VDS neighbours, summed in the order that _curves takes
        total = None
        for s, vsb_weight in weights[0]:
            for d, vds_weight in weights[1]:
                part = (vsb_weight * vds_weight) * self._stacked[place + (s, d, quantity, columns)]
                total = part if total is None else total + part
        return total

    def _at_vgs(self, place, weights, vgs):
        """Every quantity and the gate voltage at vgs along one curve, each as np.interp reads it.

        Only the two columns around vgs are summed, and the interpolation repeats np.interp's own
        arithmetic, so that the result is the same to the last bit as interpolating whole curves.
        """
        axis = self._axes["vgs"]
        last = len(axis) - 1
        if vgs <= axis[0] or vgs >= axis[last]:
            column = 0 if vgs <= axis[0] else last
            return self._blend(place, weights, columns=column), axis[column]
        index = bisect.bisect_right(axis, vgs) - 1
        if axis[index] == vgs:
            return self._blend(place, weights, columns=index), axis[index]
        pair = self._blend(place, weights, columns=slice(index, index + 2))
        low, high = axis[index], axis[index + 1]
        found = (pair[:, 1] - pair[:, 0]) / (high - low) * (vgs - low) + pair[:, 0]
        return found, (high - low) / (high - low) * (vgs - low) + low

    def _operating_point(self, places, vgs_of):
        p, w, lengths, vsb_weights, vds_weights = places
        total, gate = None, 0.0
        for l, weight in lengths:
            place = (p, w, l)
            values, vgs = self._at_vgs(place, (vsb_weights, vds_weights), vgs_of(place, (vsb_weights, vds_weights)))
            part = weight * values
            total = part if total is None else total + part
            gate += weight * vgs
        found = dict(zip(QUANTITIES, total.tolist()))
        found["id_w"] = math.exp(found["id_w"])
        return OperatingPoint(vgs=gate, **found)

    @staticmethod
    def _range(corners):
        # a gm/ID between two tabled lengths must lie on both of their curves
        least, greatest = -math.inf, math.inf
        for _, curves in corners:
            least = max(least, float(curves["gm_id"][-1]))
            greatest = min(greatest, float(curves["gm_id"].max()))
        return least, greatest

    def gm_id_range(self, point, finger_width_um, l_um, vds, vsb):
        return self._range(self._corners(point, finger_width_um, l_um, vds, vsb))

    def lookup(self, point, finger_width_um, l_um, gm_id, vds, vsb):
        corners = self._corners(point, finger_width_um, l_um, vds, vsb)
        least, greatest = self._range(corners)
        if not least <= gm_id <= greatest:
            raise TableError(
                f"gm/ID of {gm_id:g} /V lies outside the {least:.3f} to {greatest:.3f} /V that {self.device} "
                f"reaches at {point}, W = {finger_width_um:g} um, L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
            )
        found = dict.fromkeys(LOOKED_UP, 0.0)
        for weight, curves in corners:
            index, fraction = _crossing(curves["gm_id"], gm_id)
            following = min(index + 1, len(curves["gm_id"]) - 1)
            for name in found:
                values = curves[name]
                found[name] += weight * float(values[index] + fraction * (values[following] - values[index]))
        found["id_w"] = math.exp(found["id_w"])
        return OperatingPoint(gm_id=float(gm_id), **found)

    def at_density(self, point, finger_width_um, l_um, id_w, vds, vsb):
        """The operating point that carries id_w (A/um) at the given VDS and VSB."""
        if not id_w > 0:
            raise TableError(f"current density of {self.device} must be positive, got {id_w!r}")
        places = self._places_of(point, finger_width_um, l_um, vds, vsb)
        target = math.log(id_w)

        def vgs_of(place, weights):
            # the current rises with VGS, and its running maximum keeps the inverse single-valued
            rising = np.maximum.accumulate(self._blend(place, weights, quantity=0))
            if not rising[0] <= target <= rising[-1]:
                raise TableError(
                    f"{id_w * 1e6:.4g} uA/um lies outside the {math.exp(rising[0]) * 1e6:.3g} to "
                    f"{math.exp(rising[-1]) * 1e6:.3g} uA/um that {self.device} carries at {point}, "
                    f"W = {finger_width_um:g} um, L = {l_um:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
                )
            return float(np.interp(target, rising, self.vgs))

        return self._operating_point(places, vgs_of)

    def at_vgs(self, point, finger_width_um, l_um, vgs, vds, vsb):
        """The operating point at a given gate voltage magnitude, for switches in their on state."""
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise TableError(f"VGS of {vgs:g} V lies outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        places = self._places_of(point, finger_width_um, l_um, vds, vsb)
        return self._operating_point(places, lambda place, weights: float(vgs))

    @property
    def _batches(self):
        if not hasattr(self, "_batch_tables"):
            self._batch_tables = _Batches(self)
        return self._batch_tables

    def _places_of_many(self, single, in_range):
        # width and L places, shared or per element
        _, points, finger_width_um, l_um, _, vds, vsb = single
        if isinstance(l_um, np.ndarray):
            lengths, fits = self._batches.element_places(finger_width_um, l_um)
            in_range = in_range & fits
        else:
            try:
                lengths = self._batches.shared_places(finger_width_um, l_um)
            except TableError:
                # every element fails on a width or L off the table, so the first one reports it
                _raise_first(single, 0)
        located = self._batches.locate(points, vds, vsb)

        # first failing element
        starts, known, inside = located[:3]
        if not (known and inside.all() and in_range.all()):
            count = starts.size
            failing = ~((starts >= 0) & inside[:count] & inside[count:] & in_range)
            _raise_first(single, int(failing.argmax()))
        return lengths, self._batches.places(lengths, located)

    def at_density_many(self, points, finger_width_um, l_um, id_w, vds, vsb):
        """at_density for a batch of points and biases, as arrays.

        finger_width_um and l_um are each one value for the batch or an array of one per point.
        Element k equals at_density of the k-th point, width, L, id_w, vds and vsb to the last bit.
        A batch with elements off the table fails as the single lookup of the first of them does.
        """
        id_w, vds, vsb = _batch_columns(points, id_w=id_w, vds=vds, vsb=vsb)
        finger_width_um, l_um = _sizes(points, finger_width_um, l_um)
        single = (self.at_density, points, finger_width_um, l_um, id_w, vds, vsb)
        lengths, (blocks, weights) = self._places_of_many(single, id_w > 0)
        batches = self._batches

        # gate voltage per length
        target = np.array([math.log(value) for value in id_w.tolist()])
        rising = batches.rising(blocks, weights)
        count = batches.counts(rising, target)

        # currents out of reach
        if not (count.all() and (target <= rising[..., -2]).all()):
            reached = ((count > 0) & (target <= rising[..., -2])).all(axis=0)
            _raise_first(single, int(reached.argmin()))
        vgs = batches.invert(rising, target, count)
        return batches.operating_points(lengths[1], *batches.at_vgs(blocks, weights, vgs))

    def at_vgs_many(self, points, finger_width_um, l_um, vgs, vds, vsb):
        """at_vgs for a batch of points and biases, as arrays.

        finger_width_um and l_um are each one value for the batch or an array of one per point.
        Element k equals at_vgs of the k-th point, width, L, vgs, vds and vsb to the last bit. A
        batch with elements off the table fails as the single lookup of the first of them does.
        """
        vgs, vds, vsb = _batch_columns(points, vgs=vgs, vds=vds, vsb=vsb)
        finger_width_um, l_um = _sizes(points, finger_width_um, l_um)
        single = (self.at_vgs, points, finger_width_um, l_um, vgs, vds, vsb)
        lengths, (blocks, weights) = self._places_of_many(single, (self.vgs[0] <= vgs) & (vgs <= self.vgs[-1]))
        gates = vgs[None, :].repeat(len(lengths[1]), axis=0)
        return self._batches.operating_points(lengths[1], *self._batches.at_vgs(blocks, weights, gates))

    def save(self, path):
        arrays = {
            "format": np.array(FORMAT),
            "kit": np.array(self.kit.value),
            "device": np.array(self.device),
            "grid": np.array(self.grid),
            "generator": np.array(self.generator),
            "points": np.array([point.name for point in self.points]),
            "processes": np.array([point.process for point in self.points]),
            "temps_c": np.array([point.temp_c for point in self.points]),
        }
        arrays.update({name: getattr(self, name) for name in AXES})
        arrays.update({name: values.astype(np.float32) for name, values in self.data.items()})

        def write(temporary):
            with open(temporary, "wb") as handle:
                np.savez_compressed(handle, **arrays)

        replace(path, write)

    @classmethod
    def load(cls, path, kit, device):
        path = Path(path)
        if not path.is_file():
            raise TableError(
                f"no table for {device} of {kit.value}: {path} is missing, build it with saa-size tables --kit {kit.value}"
            )
        try:
            with np.load(path, allow_pickle=False) as stored:
                fields = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
        needed = ("format", "kit", "device", "grid", "generator", "points", "processes", "temps_c") + AXES + QUANTITIES
        missing = [name for name in needed if name not in fields]
        if missing:
            raise TableError(f"{path}: the table lacks {', '.join(missing)}")
        if str(fields["format"]) != FORMAT:
            raise TableError(f"{path}: format {str(fields['format'])!r} is not {FORMAT!r}")
        if str(fields["kit"]) != kit.value or str(fields["device"]) != device:
            raise TableError(
                f"{path}: holds {fields['device']} of {fields['kit']}, where {device} of {kit.value} was asked for"
            )
        names, processes, temps = fields["points"], fields["processes"], fields["temps_c"]
        if not names.shape == processes.shape == temps.shape or names.ndim != 1:
            raise TableError(f"{path}: the point names, processes and temperatures do not match in length")
        points = [Point(str(n), str(p), float(t)) for n, p, t in zip(names, processes, temps)]
        return cls(
            kit, device, points, {name: fields[name] for name in AXES}, {name: fields[name] for name in QUANTITIES},
            grid=str(fields["grid"]), generator=str(fields["generator"]), source=str(path),
        )


class Tables:
    def __init__(self, kit, devices):
        self.kit = kit
        self.devices = dict(devices)

    @classmethod
    def load(cls, kit, directory=None):
        if not isinstance(kit, Kit):
            raise TableError(f"kit must be a Kit, got {kit!r}")
        directory = Path(directory) if directory is not None else DEFAULT_ROOT / kit.value
        devices = {device: DeviceTable.load(directory / f"{device}.npz", kit, device) for device in kit.mosfet_names}
        return cls(kit, devices)

    def device(self, name):
        if name not in self.devices:
            known = ", ".join(self.devices)
            raise TableError(f"no table for device '{name}' of {self.kit.value}, tabled devices are {known}")
        return self.devices[name]

    def lookup(self, device, point, finger_width_um, l_um, gm_id, vds, vsb):
        return self.device(device).lookup(point, finger_width_um, l_um, gm_id, vds, vsb)

    def at_density(self, device, point, finger_width_um, l_um, id_w, vds, vsb):
        return self.device(device).at_density(point, finger_width_um, l_um, id_w, vds, vsb)

    def at_vgs(self, device, point, finger_width_um, l_um, vgs, vds, vsb):
        return self.device(device).at_vgs(point, finger_width_um, l_um, vgs, vds, vsb)

    def at_density_many(self, device, points, finger_width_um, l_um, id_w, vds, vsb):
        return self.device(device).at_density_many(points, finger_width_um, l_um, id_w, vds, vsb)

    def at_vgs_many(self, device, points, finger_width_um, l_um, vgs, vds, vsb):
        return self.device(device).at_vgs_many(points, finger_width_um, l_um, vgs, vds, vsb)


def _sweep_deck(kit, device, point, grid, library, generator):
    model = kit.model_name(device)
    sign = -1.0 if kit.is_pmos(device) else 1.0
    probe = spice.PROBES[kit]
    vgs, vds = grid.vgs(kit), grid.vds(kit)

    lines = [
        f"* {device} at {point.name}, generated by {generator}; edit the generator, not this file",
        f".lib {library} {kit.model_section(point.process)}",
        f".temp {point.temp_c:g}",
    ]
    # one instance per finger width and length
    saves = ["v(g)", "v(d)"]
    names = {}
    for w, width in enumerate(grid.finger_widths_um):
        for l, length in enumerate(grid.lengths_for(kit, device)):
            instance = Mosfet(f"w{w}l{l}", kit, device, drain="d", gate="g", source="0", body="b", w_um=width, l_um=length)
            lines.append(mosfet_line(instance))
            path = probe["path"].format(instance=f"x{instance.name}", model=model)
            names[w, l] = path
            for parameter in (probe["current"], "gm", "gds", "vth", probe["saturation"], "cgg") + probe["overlaps"]:
                saves.append(f"{path}[{parameter}]")
    lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    lines += [f".save {name}" for name in saves]

    # one nested sweep per VSB
    lines += [".control", "set filetype=binary"]
    for index, vsb in enumerate(grid.vsb):
        # a PMOS sees its gate and drain below its source and its body above
        lines.append(f"alter vb dc = {-sign * vsb:.6g}")
        lines.append(
            f"dc vg 0 {sign * vgs[-1]:.6g} {sign * (vgs[1] - vgs[0]):.6g} "
            f"vd {sign * vds[0]:.6g} {sign * vds[-1]:.6g} {sign * (vds[1] - vds[0]):.6g}"
        )
        lines.append(f"write vsb{index}.raw")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _sweep(kit, device, point, grid, folder, library, ngspice, pdk_root, generator):
    where = f"{device} at {point.name}"
    deck, names = _sweep_deck(kit, device, point, grid, library, generator)
    try:
        log = spice.run_deck(kit, folder, deck, where, ngspice=ngspice, pdk_root=pdk_root)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None

    sign = -1.0 if kit.is_pmos(device) else 1.0
    vgs, vds = grid.vgs(kit), grid.vds(kit)
    lengths = grid.lengths_for(kit, device)
    shape = (len(grid.finger_widths_um), len(lengths), len(grid.vsb), vds.size, vgs.size)
    data = {name: np.zeros(shape) for name in QUANTITIES}
    probe = spice.PROBES[kit]

    # read each sweep back
    for s in range(len(grid.vsb)):
        raw = folder / f"vsb{s}.raw"
        try:
            vectors = read_raw(raw)
            if vectors["v(g)"].size != vds.size * vgs.size:
                raise TableError(f"{raw} holds {vectors['v(g)'].size} points, the grid has {vds.size * vgs.size}")
            gate = vectors["v(g)"].reshape(vds.size, vgs.size)
            drain = vectors["v(d)"].reshape(vds.size, vgs.size)
            if not (np.allclose(gate, sign * vgs[None, :], atol=1e-6) and np.allclose(drain, sign * vds[:, None], atol=1e-6)):
                raise TableError(f"{raw}: the swept voltages do not follow the grid")
            for (w, l), path in names.items():
                def vector(parameter):
                    return vectors[f"{path}[{parameter}]"].reshape(vds.size, vgs.size)

                current = np.abs(vector(probe["current"]))
                gate_capacitance = vector("cgg") + sum(vector(name) for name in probe["overlaps"])
                data["id_w"][w, l, s] = current / grid.finger_widths_um[w]
                data["gm_id"][w, l, s] = vector("gm") / current
                data["gm_gds"][w, l, s] = vector("gm") / vector("gds")
                data["cgg_w"][w, l, s] = gate_capacitance / grid.finger_widths_um[w]
                data["vt"][w, l, s] = np.abs(vector("vth"))
                data["vdsat"][w, l, s] = np.abs(vector(probe["saturation"]))
        except (RawError, KeyError) as error:
            raise TableError(f"ngspice left no usable sweep for {where} ({error}), see {log}") from None
        finally:
            raw.unlink(missing_ok=True)
    return data


def _plot(table, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = table.point_index("tt")
    point = table.points[p]
    d = int(np.argmin(np.abs(table.vds - table.vds[-1] / 2)))
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, table.lengths_um.size))
    figure, axes = plt.subplots(2, table.finger_widths_um.size, figsize=(4.5 * table.finger_widths_um.size, 8), squeeze=False)
    for w, width in enumerate(table.finger_widths_um):
        for l, length in enumerate(table.lengths_um):
            curves = table._curves(p, w, l, [(0, 1.0)], [(d, 1.0)])
            # lookups reach the curve from its greatest gm/ID up to the top of the sweep
            start = int(np.argmax(curves["gm_id"]))
            gm_id = curves["gm_id"][start:]
            style = dict(color=colours[l], label=f"L = {length:g} um")
            axes[0, w].semilogy(gm_id, curves["gm_gds"][start:], **style)
            axes[1, w].semilogy(gm_id, np.exp(curves["id_w"][start:]), **style)
        axes[0, w].set_title(f"finger width {width:g} um")
        axes[0, w].set_ylabel("gm/gds")
        axes[1, w].set_ylabel("ID/W (A/um)")
        for row in (0, 1):
            axes[row, w].set_xlabel("gm/ID (1/V)")
            axes[row, w].grid(True, which="both", alpha=0.3)
        axes[1, w].legend(fontsize=7)
    figure.suptitle(
        f"{table.kit.value} {table.device}, {point.name} at {point.temp_c:g} C, "
        f"VDS = {table.vds[d]:g} V, VSB = {table.vsb[0]:g} V"
    )
    figure.tight_layout()
    replace(path, lambda temporary: figure.savefig(temporary, format="png", dpi=90))
    plt.close(figure)


def build_tables(kit, out=None, grid="full", devices=None, points=None, jobs=None, plots=True,
                 runs=None, ngspice="ngspice", pdk_root=None, progress=print):
    if not isinstance(kit, Kit):
        raise TableError(f"kit must be a Kit, got {kit!r}")
    chosen = grid_for(kit, grid)
    devices = tuple(devices) if devices else kit.mosfet_names
    for device in devices:
        kit.minimum_length_um(device)
    chosen_points = points_for(kit, points)
    out = Path(out) if out is not None else DEFAULT_ROOT / kit.value
    runs = Path(runs) if runs is not None else DEFAULT_ROOT / "runs" / kit.value / grid
    library = kit.model_library(pdk_root)
    if not library.is_file():
        raise TableError(f"the model library {library} of {kit.value} is missing")
    jobs = jobs or spice.available_cores()
    if jobs < 1:
        raise TableError(f"at least one worker is needed, got {jobs}")

    # one run per device and point
    generator = f"saa-size tables --kit {kit.value} --grid {grid}"
    work = [(device, point) for device in devices for point in chosen_points]
    started = time.monotonic()
    tasks = {
        (device, point.name): partial(
            _sweep, kit, device, point, chosen, runs / f"{device}_{point.name}", library, ngspice, pdk_root, generator,
        )
        for device, point in work
    }

    def report(done, key):
        progress(f"tables {kit.value}: {done} of {len(work)} runs done ({key[0]} at {key[1]})")

    results = spice.run_parallel(tasks, jobs, TableError, report)

    # every table is checked before any is written, so a failed build leaves the old ones whole
    tables = {}
    for device in devices:
        axes = {
            "finger_widths_um": chosen.finger_widths_um,
            "lengths_um": chosen.lengths_for(kit, device),
            "vsb": chosen.vsb,
            "vds": chosen.vds(kit),
            "vgs": chosen.vgs(kit),
        }
        data = {
            name: np.stack([results[device, point.name][name] for point in chosen_points]) for name in QUANTITIES
        }
        tables[device] = DeviceTable(
            kit, device, chosen_points, axes, data, grid=grid, generator=generator, source=f"{device} of {kit.value}",
        )
    # tables, plots and index
    for device, table in tables.items():
        table.save(out / f"{device}.npz")
        if plots and any(point.name == "tt" for point in chosen_points):
            _plot(table, out / f"{device}_tt.png")

    index = [
        f"# generated by {generator}",
        f'kit = "{kit.value}"',
        f'grid = "{grid}"',
        "devices = [" + ", ".join(f'"{device}"' for device in devices) + "]",
        "points = [" + ", ".join(f'"{point.name}"' for point in chosen_points) + "]",
        f"runs = {len(work)}",
    ]
    write_text(out / "index.toml", "\n".join(index) + "\n")
    progress(f"tables {kit.value}: {len(work)} runs in {time.monotonic() - started:.0f} s on {jobs} workers")
    return tables
