import math
import time
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from .devices import Mosfet
from .files import write_text
from .kits import Kit
from .netlist import mosfet_line
from .raw import RawError, read_raw
from .tables import grid_for
from . import spice

FORMAT = "saa-size mismatch fit 2"
DEFAULT_ROOT = Path(__file__).resolve().parent.parent / "tables"
RUNS = Path("build/mismatch/runs")
DEFAULT_LENGTHS = 5
DEFAULT_SAMPLES = 120
DEFAULT_SEED = 1
LEAST_LENGTHS = 3
LEAST_SAMPLES = 10
CONFIDENCE = 0.95
TEMPERATURE_C = 27.0
OVERDRIVE_V = 0.3
DRIVE_TOLERANCE_V = 0.05
LARGEST_LENGTH_UM = 4.0
LENGTH_TOLERANCE_UM = 1e-6

# A device of one finger and one of the sizer's most fingers are run at each geometry, and a
# finger count between them is read from a spread that falls as one over the count plus a part
# common to all fingers.
FIT_FINGERS = (1, 64)

# the threshold's share of each device's current is taken out with a cubic in its own threshold
THRESHOLD_DEGREE = 3


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Coefficient:
    value: float
    low: float
    high: float
    residual: float

    @property
    def near_zero(self):
        return self.low <= 0.0

    @property
    def sizing(self):
        # a coefficient that may be zero is sized at its upper bound
        return self.high if self.near_zero else self.value

    def describe(self, unit):
        if self.near_zero:
            return f"near zero, below {self.high:.4g} {unit}, residual {self.residual:.3g}"
        return f"{self.value:.4g} {unit}, {self.low:.4g} to {self.high:.4g}, residual {self.residual:.3g}"


@dataclass(frozen=True)
class PairResult:
    finger_width_um: float
    l_um: float
    fingers: int
    seed: int
    sigma_vt_mv: float
    sigma_beta_percent: float

    @property
    def area_um2(self):
        return self.finger_width_um * self.l_um * self.fingers


@dataclass(frozen=True)
class DeviceFit:
    device: str
    geometries: tuple
    a_vt_mv_um: Coefficient
    a_beta_percent_um: Coefficient

    @property
    def finger_widths_um(self):
        return tuple(sorted({pair.finger_width_um for pair in self.geometries}))

    @property
    def lengths_um(self):
        return tuple(sorted({pair.l_um for pair in self.geometries}))

    @property
    def finger_counts(self):
        return tuple(sorted({pair.fingers for pair in self.geometries}))

    def geometry(self, finger_width_um, l_um, fingers):
        for pair in self.geometries:
            if (pair.finger_width_um, pair.l_um, pair.fingers) == (finger_width_um, l_um, fingers):
                return pair
        raise MismatchError(
            f"{self.device} has no pair run at finger width {finger_width_um:g} um, L = {l_um:g} um, {fingers} fingers"
        )


@dataclass(frozen=True)
class Settings:
    lengths: int
    samples: int
    seed: int
    temperature_c: float
    overdrive_v: float
    vds_v: float


def student_t_quantile(probability, freedom):
    if not 0.5 < probability < 1.0 or freedom < 1:
        raise MismatchError(f"no t quantile for probability {probability} and {freedom} degrees of freedom")
    scale = math.exp(math.lgamma((freedom + 1) / 2) - math.lgamma(freedom / 2)) / math.sqrt(freedom * math.pi)

    def share_above_zero(t):
        x = np.linspace(0.0, t, 4001)
        y = scale * (1.0 + x * x / freedom) ** (-(freedom + 1) / 2)
        return (x[1] - x[0]) / 3 * (y[0] + y[-1] + 4 * y[1:-1:2].sum() + 2 * y[2:-1:2].sum())

    low, high = 0.0, 1000.0
    for _ in range(60):
        middle = (low + high) / 2
        if share_above_zero(middle) < probability - 0.5:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_coefficient(areas_um2, sigmas, samples, confidence=CONFIDENCE):
    areas = np.asarray(areas_um2, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.ndim != 1 or areas.shape != sigmas.shape:
        raise MismatchError("the areas and sigmas of a fit must be lists of one length")
    if areas.size < LEAST_LENGTHS:
        raise MismatchError(f"a fit needs at least {LEAST_LENGTHS} pair geometries, got {areas.size}")
    if not np.all(np.isfinite(areas)) or np.any(areas <= 0):
        raise MismatchError("every pair area of a fit must be a positive number")
    if not np.all(np.isfinite(sigmas)) or np.any(sigmas < 0):
        raise MismatchError("every sigma of a fit must be a number of at least zero")
    if samples < LEAST_SAMPLES:
        raise MismatchError(f"a fit needs at least {LEAST_SAMPLES} samples per pair geometry, got {samples}")

    # Weighting each sigma by its sampling variance at the fitted value, sigma^2 / (2 (n - 1)),
    # makes the least-squares estimate the mean of each geometry's own coefficient.
    own = sigmas * np.sqrt(areas)
    value = float(own.mean())
    count = own.size

    # the sampling error or the scatter about the fit, whichever is larger
    sampling = value / math.sqrt(2.0 * (samples - 1) * count)
    scatter = float(own.std(ddof=1)) / math.sqrt(count)
    error = max(sampling, scatter)
    half_width = student_t_quantile((1.0 + confidence) / 2, count - 1) * error
    residual = float(np.sqrt(np.mean((own - value) ** 2)))
    return Coefficient(value, value - half_width, value + half_width, residual)


def pair_sigmas(vt_first, vt_second, current_first, current_second):
    vt_first, vt_second = np.asarray(vt_first, dtype=float), np.asarray(vt_second, dtype=float)
    current_first, current_second = np.asarray(current_first, dtype=float), np.asarray(current_second, dtype=float)
    if not vt_first.shape == vt_second.shape == current_first.shape == current_second.shape or vt_first.ndim != 1:
        raise MismatchError("the thresholds and currents of a pair set must be lists of one length")
    if vt_first.size < LEAST_SAMPLES:
        raise MismatchError(f"at least {LEAST_SAMPLES} pairs are needed, got {vt_first.size}")
    values = np.concatenate([vt_first, vt_second, current_first, current_second])
    if not np.all(np.isfinite(values)):
        raise MismatchError("a threshold or current of the pair set is not a number")
    if np.any(current_first <= 0) or np.any(current_second <= 0):
        raise MismatchError("every current of the pair set must be positive")

    vt = np.concatenate([vt_first, vt_second])
    spread = float(vt.std())
    if spread == 0.0:
        raise MismatchError("the thresholds do not vary, so the mismatch models did not act")

    # the current left over once each device's own threshold is accounted for is its beta
    z = (vt - vt.mean()) / spread
    log_current = np.log(np.concatenate([current_first, current_second]))
    beta = log_current - np.polyval(np.polyfit(z, log_current, THRESHOLD_DEGREE), z)
    count = vt_first.size
    delta_vt = vt_first - vt_second
    delta_beta = beta[:count] - beta[count:]
    return float(delta_vt.std(ddof=1)), float(delta_beta.std(ddof=1))


def fit_lengths(kit, device, lengths):
    if isinstance(lengths, bool) or not isinstance(lengths, int) or lengths < LEAST_LENGTHS:
        raise MismatchError(f"at least {LEAST_LENGTHS} lengths per device are needed for a fit, got {lengths!r}")
    minimum = kit.minimum_length_um(device)
    return tuple(round(minimum * (LARGEST_LENGTH_UM / minimum) ** (index / (lengths - 1)), 2) for index in range(lengths))


def finger_widths(kit):
    return tuple(float(width) for width in grid_for(kit, "full").finger_widths_um)


def _vds(kit):
    return round(kit.supply_v / 2, 3)


def _pair_deck(kit, device, widths, length, fingers, samples, seed, library, generator):
    model = kit.model_name(device)
    sign = -1.0 if kit.is_pmos(device) else 1.0
    probe = spice.PROBES[kit]
    vds = _vds(kit)
    lines = [
        f"* {samples} pairs of {device} at each finger width, L = {length:g} um, {fingers} fingers, "
        f"generated by {generator}; edit the generator, not this file",
        f".lib {library} {kit.model_section('mismatch')}",
        f".temp {TEMPERATURE_C:g}",
        f".option seed={seed}",
    ]

    # one gate per finger width, so that each width is driven from its own mean threshold
    groups = []
    for group, width in enumerate(widths):
        names = [f"a{group}_{index}" for index in range(samples)] + [f"b{group}_{index}" for index in range(samples)]
        for name in names:
            drawn = Mosfet(name, kit, device, drain="d", gate=f"g{group}", source="0", body="0",
                           w_um=width, l_um=length, fingers=fingers)
            lines.append(mosfet_line(drawn))
        lines.append(f"vg{group} g{group} 0 {sign * vds:g}")
        groups.append([probe["path"].format(instance=f"x{name}", model=model) for name in names])
    lines.append(f"vd d 0 {sign * vds:g}")
    lines += [f".save v(g{group})" for group in range(len(widths))]
    lines += [f".save {path}[{parameter}]" for paths in groups for path in paths for parameter in ("vth", probe["current"])]

    # The first operating point finds the mean threshold of each width, and its gate is then set
    # a fixed overdrive above it, so that every geometry is read in strong inversion.
    lines += [".control", "set filetype=binary", "op"]
    for group, paths in enumerate(groups):
        lines.append("let total = 0")
        lines += [f"let total = total + abs({path}[vth])" for path in paths]
        lines += [f"let drive = {sign:g} * (total / {len(paths)} + {OVERDRIVE_V:g})", f"alter vg{group} dc = $&drive"]
    lines += ["op", "write pairs.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", groups


def _run_pairs(kit, device, widths, length, fingers, samples, seed, folder, library, ngspice, pdk_root, generator):
    where = f"{device} at L = {length:g} um, {fingers} fingers"
    deck, groups = _pair_deck(kit, device, widths, length, fingers, samples, seed, library, generator)
    try:
        log = spice.run_deck(kit, folder, deck, where, ngspice=ngspice, pdk_root=pdk_root)
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None

    probe = spice.PROBES[kit]
    raw = folder / "pairs.raw"
    try:
        vectors = read_raw(raw)
        readings = []
        for group, paths in enumerate(groups):
            vt = np.array([abs(float(vectors[f"{path}[vth]"][0])) for path in paths])
            current = np.array([abs(float(vectors[f"{path}[{probe['current']}]"][0])) for path in paths])
            readings.append((vt, current, abs(float(vectors[f"v(g{group})"][0]))))
    except (RawError, KeyError, IndexError) as error:
        raise MismatchError(f"ngspice left no usable operating point for {where} ({error}), see {log}") from None
    finally:
        raw.unlink(missing_ok=True)

    results = []
    for width, (vt, current, gate) in zip(widths, readings):
        at = f"{where}, finger width {width:g} um, see {log}"
        check_drive(gate, float(vt.mean()), at)
        try:
            sigma_vt, sigma_beta = pair_sigmas(vt[:samples], vt[samples:], current[:samples], current[samples:])
        except MismatchError as error:
            raise MismatchError(f"{error}, for {at}") from None
        results.append(PairResult(width, length, fingers, seed, _rounded(sigma_vt * 1e3), _rounded(sigma_beta * 100.0)))
    return results


def check_drive(gate_v, mean_vt_v, where):
    # the gate must have followed the alter of the control script
    if abs(gate_v - mean_vt_v - OVERDRIVE_V) > DRIVE_TOLERANCE_V:
        raise MismatchError(
            f"the gate sits {gate_v - mean_vt_v:.3f} V above the mean threshold, not {OVERDRIVE_V:g} V, for {where}"
        )


def _rounded(value):
    # Sigmas are kept to 1e-4 mV or 1e-4 %, below which ngspice's own numerical noise
    # would decide the last digits, and the fit is made from the kept figures.
    return float(f"{round(value, 4):.4g}")


def spread_of_fingers(one, most, count, fingers):
    # The ihp-sg13g2 cards draw W and L once for all fingers of an instance, so the variance
    # is taken as S^2 / n + C^2 through the spreads of one finger and of count fingers.
    first, last = one * one, most * most
    if last >= first:
        # no fall with the finger count, so the larger spread is kept at every count
        return most
    common = (count * last - first) / (count - 1)
    if common <= 0.0:
        # a fall steeper than one over the count is sampling noise, and the plain fall is kept
        return one / math.sqrt(fingers)
    own = (first - last) * count / (count - 1)
    return math.sqrt(own / fingers + common)


class PastFit:
    """A mismatch model whose finger counts run on past the fit, for sizings that need more fingers."""

    def __init__(self, model):
        self.model = model
        self.kit = model.kit

    def sigma_vt_v(self, device, **sizes):
        return self.model.sigma_vt_v(device, **sizes, past_fit=True)

    def sigma_beta(self, device, **sizes):
        return self.model.sigma_beta(device, **sizes, past_fit=True)


class Mismatch:
    def __init__(self, kit, devices, settings, source=""):
        self.kit = kit
        self.devices = dict(devices)
        self.settings = settings
        self.source = source

    def device(self, name):
        if name not in self.devices:
            known = ", ".join(self.devices)
            raise MismatchError(f"no mismatch fit for device '{name}' of {self.kit.value}, fitted devices are {known}")
        return self.devices[name]

    def sigma_vt_v(self, device, *, finger_width_um, l_um, fingers, past_fit=False):
        return self._sigma(device, finger_width_um, l_um, fingers, "sigma_vt_mv", past_fit) * 1e-3

    def sigma_beta(self, device, *, finger_width_um, l_um, fingers, past_fit=False):
        return self._sigma(device, finger_width_um, l_um, fingers, "sigma_beta_percent", past_fit) * 1e-2

    def _sigma(self, device, finger_width_um, l_um, fingers, key, past_fit=False):
        # past_fit carries the fitted fall with the finger count beyond the largest fitted count
        fit = self.device(device)
        width = _tabled_width(fit, finger_width_um)
        length = _fitted_length(fit, l_um)
        counts = fit.finger_counts
        most = math.inf if past_fit else counts[-1]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or not counts[0] <= fingers <= most:
            reach = f"{counts[0]} up" if past_fit else f"{counts[0]} to {counts[-1]}"
            raise MismatchError(f"the finger count of {device} must be a whole number from {reach}, got {fingers!r}")
        one, most = (_along_length(fit, width, length, count, key) for count in (counts[0], counts[-1]))
        return spread_of_fingers(one, most, counts[-1], fingers)

    @classmethod
    def load(cls, kit, path=None):
        if not isinstance(kit, Kit):
            raise MismatchError(f"kit must be a Kit, got {kit!r}")
        path = Path(path) if path is not None else DEFAULT_ROOT / kit.value / "mismatch.toml"
        if not path.is_file():
            raise MismatchError(f"{path} is missing, fit it with saa-size fit-mismatch --kit {kit.value}")
        try:
            document = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise MismatchError(f"{path} is not a readable mismatch fit: {error}") from None
        return _parse(document, kit, path)

    def text(self, generator):
        s = self.settings
        lines = [
            f"# generated by {generator}; edit the generator, not this file",
            f'format = "{FORMAT}"',
            f'kit = "{self.kit.value}"',
            f'section = "{self.kit.model_section("mismatch")}"',
            f"lengths = {s.lengths}",
            f"samples = {s.samples}",
            f"seed = {s.seed}",
            f"temperature_c = {_number(s.temperature_c)}",
            f"overdrive_v = {_number(s.overdrive_v)}",
            f"vds_v = {_number(s.vds_v)}",
            f"confidence = {_number(CONFIDENCE)}",
            f"finger_widths_um = [{', '.join(_number(w) for w in finger_widths(self.kit))}]",
            f"fingers = [{', '.join(str(n) for n in FIT_FINGERS)}]",
        ]
        for name, fit in self.devices.items():
            for key, coefficient in (("a_vt_mv_um", fit.a_vt_mv_um), ("a_beta_percent_um", fit.a_beta_percent_um)):
                lines += ["", f"[{name}.{key}]"]
                if coefficient.near_zero:
                    lines += ["near_zero = true", f"bound = {_number(coefficient.high)}"]
                else:
                    lines += [
                        f"value = {_number(coefficient.value)}",
                        f"interval = [{_number(coefficient.low)}, {_number(coefficient.high)}]",
                    ]
                lines.append(f"residual = {_number(coefficient.residual)}")
            for pair in fit.geometries:
                lines += [
                    "",
                    f"[[{name}.geometries]]",
                    f"finger_width_um = {_number(pair.finger_width_um)}",
                    f"l_um = {_number(pair.l_um)}",
                    f"fingers = {pair.fingers}",
                    f"seed = {pair.seed}",
                    f"sigma_vt_mv = {_number(pair.sigma_vt_mv)}",
                    f"sigma_beta_percent = {_number(pair.sigma_beta_percent)}",
                ]
        return "\n".join(lines) + "\n"


def _tabled_width(fit, finger_width_um):
    if isinstance(finger_width_um, bool) or not isinstance(finger_width_um, (int, float)) or not finger_width_um > 0:
        raise MismatchError(f"the finger width of {fit.device} must be a positive number of um, got {finger_width_um!r}")
    for width in fit.finger_widths_um:
        if abs(width - finger_width_um) <= LENGTH_TOLERANCE_UM:
            return width
    known = ", ".join(f"{width:g}" for width in fit.finger_widths_um)
    raise MismatchError(f"finger width {finger_width_um:g} um of {fit.device} is not tabled, the fitted widths are {known} um")


def _fitted_length(fit, l_um):
    if isinstance(l_um, bool) or not isinstance(l_um, (int, float)) or not l_um > 0:
        raise MismatchError(f"L of {fit.device} must be a positive number of um, got {l_um!r}")
    lengths = fit.lengths_um
    if not lengths[0] - LENGTH_TOLERANCE_UM <= l_um <= lengths[-1] + LENGTH_TOLERANCE_UM:
        raise MismatchError(
            f"L = {l_um:g} um of {fit.device} is outside the fitted range, {lengths[0]:g} to {lengths[-1]:g} um"
        )
    return min(max(float(l_um), lengths[0]), lengths[-1])


def _along_length(fit, width, length, fingers, key):
    # Sigma squared times L is carried linearly in log L between the fitted lengths, which is
    # exact for a pure Pelgrom law and holds zero spreads as well.
    lengths = fit.lengths_um
    products = [getattr(fit.geometry(width, fitted, fingers), key) ** 2 * fitted for fitted in lengths]
    product = float(np.interp(math.log(length), np.log(lengths), products))
    return math.sqrt(product / length)


def _number(value):
    text = f"{float(value):.4g}"
    if not any(mark in text for mark in ".en"):
        text += ".0"
    return text


def _field(table, key, kinds, where):
    if key not in table:
        raise MismatchError(f"{where}: the field '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) and bool not in kinds:
        raise MismatchError(f"{where}: the field '{key}' must not be true or false")
    if not isinstance(value, kinds):
        raise MismatchError(f"{where}: the field '{key}' has the wrong type, {value!r}")
    if isinstance(value, float) and not math.isfinite(value):
        raise MismatchError(f"{where}: the field '{key}' is not a finite number")
    return value


def _known(table, keys, where):
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise MismatchError(f"{where}: unknown field '{unknown[0]}'")


def _parse_coefficient(table, where):
    if not isinstance(table, dict):
        raise MismatchError(f"{where} must be a table")
    number = (int, float)
    residual = float(_field(table, "residual", number, where))
    if residual < 0:
        raise MismatchError(f"{where}: the residual must not be negative")
    if "near_zero" in table:
        _known(table, ("near_zero", "bound", "residual"), where)
        if _field(table, "near_zero", (bool,), where) is not True:
            raise MismatchError(f"{where}: near_zero is written only as true")
        bound = float(_field(table, "bound", number, where))
        if bound < 0:
            raise MismatchError(f"{where}: the bound must not be negative")
        return Coefficient(0.0, 0.0, bound, residual)
    _known(table, ("value", "interval", "residual"), where)
    value = float(_field(table, "value", number, where))
    interval = _field(table, "interval", (list,), where)
    if len(interval) != 2 or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in interval):
        raise MismatchError(f"{where}: the interval must be two numbers")
    low, high = (float(x) for x in interval)
    if not 0 < low <= value <= high:
        raise MismatchError(f"{where}: the interval {low:g} to {high:g} must be above zero and hold the value {value:g}")
    return Coefficient(value, low, high, residual)


def _parse_geometry(entry, at):
    if not isinstance(entry, dict):
        raise MismatchError(f"{at} must be a table")
    _known(entry, ("finger_width_um", "l_um", "fingers", "seed", "sigma_vt_mv", "sigma_beta_percent"), at)
    values = {key: float(_field(entry, key, (int, float), at)) for key in ("finger_width_um", "l_um", "sigma_vt_mv", "sigma_beta_percent")}
    if values["finger_width_um"] <= 0 or values["l_um"] <= 0:
        raise MismatchError(f"{at}: the finger width and L must be positive")
    if values["sigma_vt_mv"] < 0 or values["sigma_beta_percent"] < 0:
        raise MismatchError(f"{at}: a sigma must not be negative")
    fingers = _field(entry, "fingers", (int,), at)
    return PairResult(values["finger_width_um"], values["l_um"], fingers, _field(entry, "seed", (int,), at),
                      values["sigma_vt_mv"], values["sigma_beta_percent"])


def _parse(document, kit, path):
    where = str(path)
    settings_keys = (
        "format", "kit", "section", "lengths", "samples", "seed", "temperature_c", "overdrive_v", "vds_v", "confidence",
        "finger_widths_um", "fingers",
    )
    if _field(document, "format", (str,), where) != FORMAT:
        raise MismatchError(f"{where}: the format is not '{FORMAT}'")
    if _field(document, "kit", (str,), where) != kit.value:
        raise MismatchError(f"{where}: the fit is of kit {document['kit']}, not {kit.value}")
    if _field(document, "section", (str,), where) != kit.model_section("mismatch"):
        raise MismatchError(f"{where}: the fit ran on section {document['section']}, not {kit.model_section('mismatch')}")
    samples = _field(document, "samples", (int,), where)
    if samples < LEAST_SAMPLES:
        raise MismatchError(f"{where}: a fit needs at least {LEAST_SAMPLES} samples, the file has {samples}")
    lengths = _field(document, "lengths", (int,), where)
    if lengths < LEAST_LENGTHS:
        raise MismatchError(f"{where}: a fit needs at least {LEAST_LENGTHS} lengths, the file has {lengths}")
    widths = _field(document, "finger_widths_um", (list,), where)
    if widths != list(finger_widths(kit)):
        tabled = ", ".join(f"{w:g}" for w in finger_widths(kit))
        raise MismatchError(f"{where}: the fit ran at finger widths {widths}, not at the tabled {tabled} um")
    counts = _field(document, "fingers", (list,), where)
    if counts != list(FIT_FINGERS):
        raise MismatchError(f"{where}: the fit ran at finger counts {counts}, not at {FIT_FINGERS[0]} and {FIT_FINGERS[-1]}")
    settings = Settings(
        lengths=lengths,
        samples=samples,
        seed=_field(document, "seed", (int,), where),
        temperature_c=float(_field(document, "temperature_c", (int, float), where)),
        overdrive_v=float(_field(document, "overdrive_v", (int, float), where)),
        vds_v=float(_field(document, "vds_v", (int, float), where)),
    )
    _field(document, "confidence", (int, float), where)
    _known(document, settings_keys + kit.mosfet_names, where)

    devices = {}
    for name in kit.mosfet_names:
        if name not in document:
            raise MismatchError(f"{where}: device {name} is missing")
        table = document[name]
        if not isinstance(table, dict):
            raise MismatchError(f"{where}: {name} must be a table")
        _known(table, ("a_vt_mv_um", "a_beta_percent_um", "geometries"), f"{where} [{name}]")
        a_vt = _parse_coefficient(_field(table, "a_vt_mv_um", (dict,), f"{where} [{name}]"), f"{where} [{name}.a_vt_mv_um]")
        a_beta = _parse_coefficient(
            _field(table, "a_beta_percent_um", (dict,), f"{where} [{name}]"), f"{where} [{name}.a_beta_percent_um]"
        )
        entries = _field(table, "geometries", (list,), f"{where} [{name}]")
        pairs = tuple(_parse_geometry(entry, f"{where} [{name}.geometries] {index + 1}") for index, entry in enumerate(entries))

        # every tabled finger width, fitted L and finger count once
        expected = [(w, l, n) for w in finger_widths(kit) for n in FIT_FINGERS for l in fit_lengths(kit, name, lengths)]
        found = [(pair.finger_width_um, pair.l_um, pair.fingers) for pair in pairs]
        missing = [shape for shape in expected if shape not in found]
        if missing:
            w, l, n = missing[0]
            raise MismatchError(
                f"{where} [{name}]: no geometry at finger width {w:g} um, L = {l:g} um, {n} fingers, "
                f"{len(missing)} of {len(expected)} are missing"
            )
        if len(found) != len(expected):
            raise MismatchError(f"{where} [{name}]: {len(found)} geometries where the fit runs {len(expected)}")
        devices[name] = DeviceFit(name, pairs, a_vt, a_beta)
    return Mismatch(kit, devices, settings, source=where)


def generator_line(kit, lengths, samples, seed):
    return f"saa-size fit-mismatch --kit {kit.value} --lengths {lengths} --samples {samples} --seed {seed}"


def fit_mismatch(kit, lengths=DEFAULT_LENGTHS, samples=DEFAULT_SAMPLES, seed=DEFAULT_SEED, out=None, jobs=None,
                 runs=None, ngspice="ngspice", pdk_root=None, progress=print):
    if not isinstance(kit, Kit):
        raise MismatchError(f"kit must be a Kit, got {kit!r}")
    for name, value, least in (("samples", samples, LEAST_SAMPLES), ("seed", seed, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise MismatchError(f"{name} must be a whole number of at least {least}, got {value!r}")
    devices = kit.mosfet_names
    widths = finger_widths(kit)
    work = [(device, length, fingers) for device in devices for length in fit_lengths(kit, device, lengths) for fingers in FIT_FINGERS]
    out = Path(out) if out is not None else DEFAULT_ROOT / kit.value / "mismatch.toml"
    runs = Path(runs) if runs is not None else RUNS / kit.value
    library = kit.model_library(pdk_root)
    if not library.is_file():
        raise MismatchError(f"the model library {library} of {kit.value} is missing")
    jobs = jobs or spice.available_cores()
    if jobs < 1:
        raise MismatchError(f"at least one worker is needed, got {jobs}")

    # One run per device, L and finger count, each with a seed of its own. A run holds every
    # finger width, since the set-up time of the sky130A cards grows as the square of the
    # instance count and a run of about 700 instances costs least per instance.
    generator = generator_line(kit, lengths, samples, seed)
    started = time.monotonic()
    tasks = {
        index: partial(
            _run_pairs, kit, device, widths, length, fingers, samples, seed + index,
            runs / f"{device}_l{length:g}_n{fingers}", library, ngspice, pdk_root, generator,
        )
        for index, (device, length, fingers) in enumerate(work)
    }

    def report(done, index):
        device, length, fingers = work[index]
        progress(f"fit-mismatch {kit.value}: {done} of {len(work)} runs done ({device}, L = {length:g} um, {fingers} fingers)")

    results = spice.run_parallel(tasks, jobs, MismatchError, report)

    # pelgrom coefficients of one finger
    fits = {}
    for device in devices:
        found = [pair for index, (name, _, _) in enumerate(work) if name == device for pair in results[index]]
        pairs = tuple(sorted(found, key=lambda pair: (pair.finger_width_um, pair.fingers, pair.l_um)))
        single = [pair for pair in pairs if pair.fingers == 1]
        areas = [pair.area_um2 for pair in single]
        fits[device] = DeviceFit(
            device, pairs,
            fit_coefficient(areas, [pair.sigma_vt_mv for pair in single], samples),
            fit_coefficient(areas, [pair.sigma_beta_percent for pair in single], samples),
        )
    settings = Settings(lengths, samples, seed, TEMPERATURE_C, OVERDRIVE_V, _vds(kit))
    mismatch = Mismatch(kit, fits, settings, source=str(out))
    write_text(out, mismatch.text(generator))
    for device, fit in fits.items():
        progress(f"fit-mismatch {kit.value}: {device} A_VT {fit.a_vt_mv_um.describe('mV um')}")
        progress(f"fit-mismatch {kit.value}: {device} A_beta {fit.a_beta_percent_um.describe('% um')}")
    geometries = sum(len(fit.geometries) for fit in fits.values())
    progress(
        f"fit-mismatch {kit.value}: {geometries} geometries of {samples} pairs in {len(work)} runs, "
        f"{time.monotonic() - started:.0f} s on {jobs} workers, written to {out}"
    )
    return mismatch
