import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .kits import Kit, KitError

PASSIVES = ("nom", "high", "low")
DRIFTS = ("card", "ngspice")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
REFERENCE_C = 27.0
HOT_C = 125.0

# card drift of the bias resistor from 27 to 125 C that keeps the hot supply current and ss_hot gm
DRIFT_BOUNDS = (-0.034, 0.052)

# the kit draws its poly resistors at these widths only
FIXED_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)

_FOLDER = "sky130A/libs.tech/combined"
_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class ResistorError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    """One drawn resistor segment: kit device, width and length in um."""

    device: str
    w_um: float
    l_um: float

    def __post_init__(self):
        if self.device not in ("res_xhigh_po", "res_high_po"):
            raise ResistorError(f"segment device must be res_xhigh_po or res_high_po, got {self.device!r}")
        for name in ("w_um", "l_um"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ResistorError(f"segment {name} must be a positive number, got {value!r}")
        if not any(abs(self.w_um - width) < 1e-9 for width in FIXED_WIDTHS_UM):
            known = ", ".join(f"{width:g}" for width in FIXED_WIDTHS_UM)
            raise ResistorError(f"{self.device} is drawn at {known} um only, got w = {self.w_um:g} um")


@dataclass(frozen=True)
class XhighCard:
    leff_offset: float
    weff_offset: float
    head_numerator: float
    head_width_add: float
    crowding: float
    crowding_width: float
    heads: int
    body_tc1: float
    body_tc1_per_ohm: float
    body_tc2: float
    body_tnom: float
    head_tc1: float
    head_tc2: float
    head_tnom: float


@dataclass(frozen=True)
class HighCard:
    dw: float
    dw_per_polycd: float
    head_sheet: float
    head_width_add: float
    crowding: float
    crowding_width: float
    leff_add: float
    body_tc1: float
    body_tc2: float
    body_tnom: float


@dataclass(frozen=True)
class Corner:
    """Parameter values that one passives corner file sets, with the corner factor applied."""

    xhigh_sheet: float
    high_sheet: float
    head_factor: float


def _expect(text, pattern, path, parameter):
    found = re.search(pattern, text, re.M)
    if not found:
        raise ResistorError(f"{path}: {parameter} is not written as expected, the model card has changed")
    return [float(value) for value in found.groups()]


def _block(text, name, path):
    found = re.search(rf"^\.subckt\s+{name}\s(.*?)^\.ends\s+{name}\b", text, re.S | re.M)
    if not found:
        raise ResistorError(f"{path}: no subcircuit {name}, the model card has changed")
    # continuation lines and repeated blanks are joined, so that only the values are read
    return re.sub(r"[ \t]+", " ", found.group(1))


def _corner_factor(library):
    text = library.read_text()
    for section in PROCESSES:
        found = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl", text, re.S | re.M)
        if not found:
            raise ResistorError(f"{library}: no section {section}")
        body = found.group(1)
        factor = _expect(body, rf"^\.param corner_factor\s*=\s*{_NUMBER}\s*$", library, f"corner_factor of {section}")[0]
        if factor != 1.0:
            raise ResistorError(f"{library}: corner_factor of {section} is {factor:g}, the cards are read for 1")
        if "parameters_res_nom.spice" not in body:
            raise ResistorError(f"{library}: section {section} no longer includes parameters_res_nom.spice")
    return 1.0


def _corner_value(text, name, path, factor):
    base, delta = _expect(text, rf"^\.param {name}\s*=\s*\{{{_NUMBER}\+corner_factor\*{_NUMBER}\}}", path, name)
    return base + factor * delta


class Cards:
    """The res_xhigh_po and res_high_po model cards of sky130A, read from the kit."""

    def __init__(self, root):
        folder = Path(root) / _FOLDER
        models = folder / "continuous" / "models_resistors.spice"
        library = folder / "sky130.lib.spice"
        for path in (models, library):
            if not path.is_file():
                raise ResistorError(f"{path} is missing, the resistor model cards cannot be read")
        factor = _corner_factor(library)
        self.sources = {"models": models, "library": library}

        # passives corners
        self.corners = {}
        for passives in PASSIVES:
            path = folder / "continuous" / f"parameters_res_{passives}.spice"
            if not path.is_file():
                raise ResistorError(f"{path} is missing, the resistor model cards cannot be read")
            text = path.read_text()
            self.corners[passives] = Corner(
                xhigh_sheet=_corner_value(text, "sw_sky130_fd_pr__res_xhigh_po_rs", path, factor),
                high_sheet=_corner_value(text, "sw_sky130_fd_pr__res_high_po_rs", path, factor),
                head_factor=_corner_value(text, "sw_poly_head_res", path, factor),
            )

        # the poly CD of the transistor corner also widens res_high_po
        self.polycd = {}
        for process in PROCESSES:
            path = folder / "continuous" / f"parameters_fet_{process}.spice"
            if not path.is_file():
                raise ResistorError(f"{path} is missing, the resistor model cards cannot be read")
            self.polycd[process] = _corner_value(path.read_text(), "sw_polycd", path, factor)

        text = models.read_text()
        self.xhigh = self._xhigh(_block(text, "sky130_fd_pr__res_xhigh_po", models), models)
        self.high = self._high(_block(text, "sky130_fd_pr__res_high_po", models), text, models)

    @staticmethod
    def _xhigh(block, path):
        n = _NUMBER
        leff = _expect(block, rf"leff = \{{l-{n}\}}", path, "leff of res_xhigh_po")
        weff = _expect(block, rf"weff = \{{w-{n}\+2\*sw_polycd\}}", path, "weff of res_xhigh_po")
        head = _expect(block, rf"rhead0 = \{{{n}/\(weff-{n}\*max\({n}-w,0\)\+{n}\)\}}", path, "rhead0 of res_xhigh_po")
        body = _expect(block, rf"rbody0 = \{{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-{n}\*max\({n}-w,0\)\)\}}",
                       path, "rbody0 of res_xhigh_po")
        if head[1:3] != body:
            raise ResistorError(f"{path}: rhead0 and rbody0 of res_xhigh_po no longer share their width correction")
        _expect(block, r"rhead = \{rhead0\*sw_poly_head_res\*\(1\+", path, "rhead of res_xhigh_po")
        _expect(block, r"rbody = \{rbody0\*\(1\+", path, "rbody of res_xhigh_po")
        heads = len(re.findall(r"^rend\d+ \S+ \S+ reshead r = \{rhead\}", block, re.M))
        if heads != 2:
            raise ResistorError(f"{path}: res_xhigh_po has {heads} heads of reshead, the card had 2")
        _expect(block, r"^rbody t1 t2 resbody r = \{rbody\*", path, "rbody element of res_xhigh_po")
        body_tc = _expect(
            block, rf"^\.model resbody r tc1 = \{{{n}-{n}\*sw_sky130_fd_pr__res_xhigh_po_rs\}} tc2 = {n} tnom = {n}",
            path, "resbody tc1, tc2, tnom of res_xhigh_po")
        head_tc = _expect(block, rf"^\.model reshead r tc1 = {n} tc2 = {n} tnom = {n}", path,
                          "reshead tc1, tc2, tnom of res_xhigh_po")
        return XhighCard(
            leff_offset=leff[0], weff_offset=weff[0], head_numerator=head[0], head_width_add=head[3],
            crowding=head[1], crowding_width=head[2], heads=heads, body_tc1=body_tc[0], body_tc1_per_ohm=-body_tc[1],
            body_tc2=body_tc[2], body_tnom=body_tc[3], head_tc1=head_tc[0], head_tc2=head_tc[1], head_tnom=head_tc[2],
        )

    @staticmethod
    def _high(block, text, path):
        n = _NUMBER
        dw = _expect(block, rf"rbody_dw = \{{{n}\+sw_polycd\*{n}\}}", path, "rbody_dw of res_high_po")
        head_sheet = _expect(block, rf"rhead_ps = {n}", path, "rhead_ps of res_high_po")
        weff = _expect(block, rf"weff = \{{w\+rbody_dw-{n}\*max\({n}-w,0\)\+2\*sw_polycd\}}", path, "weff of res_high_po")
        leff = _expect(block, rf"leff = \{{l\+{n}\}}", path, "leff of res_high_po")
        head = _expect(block, rf"^rhead r0 rb rhead_model w = \{{weff\+{n}\}} l = 1\s*$", path, "rhead of res_high_po")
        _expect(block, r"^rbody rb r1 rbody_model w = \{weff\} l = \{leff\}\s*$", path, "rbody of res_high_po")
        head_model = re.search(r"^\.model rhead_model r\s*\n\+ rsh = \{rhead_ps\*sw_poly_head_res\*\(1\+[^\n]*\n(?!\+)",
                               block, re.M)
        if not head_model:
            raise ResistorError(f"{path}: rhead_model of res_high_po has changed, the card had a bare sheet value")
        tc = _expect(
            block,
            r"^\.model rbody_model r\s*\n\+ rsh = \{sw_sky130_fd_pr__res_high_po_rs\*\(1\+[^\n]*\n"
            rf"\+ tc1 = \{{tc1sky130_fd_pr__res_generic_pobody\}} tc2 = \{{tc2sky130_fd_pr__res_generic_pobody\}} tnom = {n}",
            path, "rbody_model tc1, tc2, tnom of res_high_po")
        tc1 = _expect(text, rf"^\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*{n}", path,
                      "tc1sky130_fd_pr__res_generic_pobody")
        tc2 = _expect(text, rf"^\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*{n}", path,
                      "tc2sky130_fd_pr__res_generic_pobody")
        return HighCard(
            dw=dw[0], dw_per_polycd=dw[1], head_sheet=head_sheet[0], head_width_add=head[0], crowding=weff[0],
            crowding_width=weff[1], leff_add=leff[0], body_tc1=tc1[0], body_tc2=tc2[0], body_tnom=tc[0],
        )

    def _corner(self, passives, process):
        if passives not in self.corners:
            raise ResistorError(f"no passives corner '{passives}', known are {', '.join(PASSIVES)}")
        if process not in self.polycd:
            raise ResistorError(f"no process corner '{process}', known are {', '.join(PROCESSES)}")
        return self.corners[passives], self.polycd[process]

    def parts_ohm(self, segment, temp_c, passives="nom", drift="card", process="tt"):
        """Body and head resistance of one segment, in ohm."""
        if drift not in DRIFTS:
            raise ResistorError(f"no drift '{drift}', known are {', '.join(DRIFTS)}")
        corner, polycd = self._corner(passives, process)
        w, l = segment.w_um, segment.l_um
        if segment.device == "res_xhigh_po":
            card = self.xhigh
            weff = w - card.weff_offset + 2 * polycd
            narrow = weff - card.crowding * max(card.crowding_width - w, 0.0)
            leff = l - card.leff_offset
            if leff <= 0:
                raise ResistorError(f"res_xhigh_po of l = {l:g} um is shorter than its length correction")
            head = card.heads * card.head_numerator / (narrow + card.head_width_add) * corner.head_factor
            body = corner.xhigh_sheet * leff / narrow
            tc1 = card.body_tc1 + card.body_tc1_per_ohm * corner.xhigh_sheet
            # ngspice drops the body's coefficients because the body is a voltage-dependent resistor
            body_factor = _factor(tc1, card.body_tc2, card.body_tnom, temp_c) if drift == "card" else 1.0
            head_factor = _factor(card.head_tc1, card.head_tc2, card.head_tnom, temp_c)
            return body * body_factor, head * head_factor
        card = self.high
        weff = w + card.dw + card.dw_per_polycd * polycd - card.crowding * max(card.crowding_width - w, 0.0) + 2 * polycd
        leff = l + card.leff_add
        head = card.head_sheet * corner.head_factor / (weff + card.head_width_add)
        body = corner.high_sheet * leff / weff
        return body * _factor(card.body_tc1, card.body_tc2, card.body_tnom, temp_c), head

    def segment_ohm(self, segment, temp_c, passives="nom", drift="card", process="tt"):
        return sum(self.parts_ohm(segment, temp_c, passives, drift, process))

    def segment_drift(self, segment, passives="nom", drift="card", process="tt", hot_c=HOT_C, reference_c=REFERENCE_C):
        return (self.segment_ohm(segment, hot_c, passives, drift, process)
                / self.segment_ohm(segment, reference_c, passives, drift, process) - 1.0)

    def pair_drift(self, share, xhigh, high, passives="nom", drift="card", process="tt", hot_c=HOT_C,
                   reference_c=REFERENCE_C):
        """Drift of a res_xhigh_po part in series with a res_high_po part, share by resistance at 27 C."""
        _check_pair(xhigh, high)
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0.0 <= share <= 1.0:
            raise ResistorError(f"the res_xhigh_po share must lie from 0 to 1, got {share!r}")
        drift_x = self.segment_drift(xhigh, passives, drift, process, hot_c, reference_c)
        drift_h = self.segment_drift(high, passives, drift, process, hot_c, reference_c)
        return share * drift_x + (1.0 - share) * drift_h

    def share_window(self, xhigh, high, passives="nom", process="tt", bounds=DRIFT_BOUNDS):
        """Least and greatest res_xhigh_po share whose card drift lies inside the bounds."""
        _check_pair(xhigh, high)
        lower, upper = bounds
        if not lower < upper:
            raise ResistorError(f"drift bounds {bounds} must rise")
        drift_x = self.segment_drift(xhigh, passives, "card", process)
        drift_h = self.segment_drift(high, passives, "card", process)
        if drift_x >= drift_h:
            raise ResistorError(
                f"res_xhigh_po drifts {100 * drift_x:+.2f}% and res_high_po {100 * drift_h:+.2f}%, "
                "so no share of the pair can balance them"
            )
        # the pair's drift falls linearly with the share, from drift_h at 0 to drift_x at 1
        span = drift_h - drift_x
        least = max(0.0, (drift_h - upper) / span)
        greatest = min(1.0, (drift_h - lower) / span)
        if least > greatest:
            raise ResistorError(
                f"no res_xhigh_po share keeps the drift of {xhigh.w_um:g} x {xhigh.l_um:g} um res_xhigh_po with "
                f"{high.w_um:g} x {high.l_um:g} um res_high_po inside {100 * lower:+.1f}% to {100 * upper:+.1f}% "
                f"at {passives} passives ({100 * drift_x:+.2f}% and {100 * drift_h:+.2f}% alone)"
            )
        return least, greatest


def _factor(tc1, tc2, tnom, temp_c):
    delta = temp_c - tnom
    return 1.0 + tc1 * delta + tc2 * delta * delta


def _check_pair(xhigh, high):
    if not isinstance(xhigh, Segment) or xhigh.device != "res_xhigh_po":
        raise ResistorError(f"the first part of the pair must be a res_xhigh_po segment, got {xhigh!r}")
    if not isinstance(high, Segment) or high.device != "res_high_po":
        raise ResistorError(f"the second part of the pair must be a res_high_po segment, got {high!r}")


@lru_cache(maxsize=4)
def _cards_at(root):
    return Cards(root)


def cards(kit, pdk_root=None):
    if not isinstance(kit, Kit):
        raise ResistorError(f"kit must be a Kit, got {kit!r}")
    if kit is not Kit.SKY130:
        raise ResistorError(f"no resistor model cards are read for {kit.value} yet")
    try:
        root = kit.pdk_root(pdk_root)
    except KitError as error:
        raise ResistorError(str(error)) from None
    return _cards_at(str(root))


def segment_ohm(kit, device, w_um, l_um, temp_c, passives="nom", drift="card", process="tt", pdk_root=None):
    """Resistance of one segment of a kit resistor at a temperature and passives corner, in ohm."""
    return cards(kit, pdk_root).segment_ohm(Segment(device, w_um, l_um), temp_c, passives, drift, process)


def pair_drift(kit, share, xhigh, high, passives="nom", drift="card", process="tt", pdk_root=None):
    return cards(kit, pdk_root).pair_drift(share, xhigh, high, passives, drift, process)


def share_window(kit, xhigh, high, passives="nom", process="tt", bounds=DRIFT_BOUNDS, pdk_root=None):
    return cards(kit, pdk_root).share_window(xhigh, high, passives, process, bounds)


def model_lines(kit, process, passives="nom", pdk_root=None):
    """The lines that load the kit's models for a transistor corner and a passives corner.

    The kit pairs its passives corners with typical transistors only, so for high or low passives the
    section's cards are written out with the passives files swapped, as sign-off does.
    """
    if kit is not Kit.SKY130:
        raise ResistorError(f"no model lines for {getattr(kit, 'value', kit)}")
    if process not in PROCESSES:
        raise ResistorError(f"no process corner '{process}', known are {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise ResistorError(f"no passives corner '{passives}', known are {', '.join(PASSIVES)}")
    library = kit.model_library(pdk_root)
    if passives == "nom":
        return [f".lib {library} {kit.model_section(process)}"]
    text = library.read_text()
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise ResistorError(f"{library}: no section {process}")
    lines = []
    for line in found.group(1).splitlines():
        words = line.split()
        if line.startswith(".lib "):
            raise ResistorError(f"{library}: section {process} calls section {words[-1]}, which is not written out")
        if line.startswith(".include "):
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    if "res_nom" not in text:
        raise ResistorError(f"{library}: section {process} names no passives corner to replace")
    text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
    text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text.split("\n")
