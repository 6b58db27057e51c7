import itertools
import math
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from saa_size.kits import Kit
from saa_size.tables import POINTS, DeviceTable, OperatingPoints, TableError, Tables

BUILT = Path(__file__).resolve().parent.parent / "build" / "tables"
FIELDS = ("gm_id", "id_w", "gm_gds", "cgg_w", "vt", "vgs", "vdsat")
# the points that both kits table
NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BATCHES_PER_KIT = 2000
MIXED_BATCHES_PER_KIT = 800


def built(kit):
    if not (BUILT / kit.value / "index.toml").is_file():
        pytest.fail(f"the {kit.value} tables are not built, run make tables first")
    return Tables.load(kit, BUILT / kit.value)


@pytest.fixture(scope="module")
def tables():
    # each kit loads on first use, so that a kit without tables fails its own tests
    loaded = {}

    def load(kit):
        if kit not in loaded:
            loaded[kit] = built(kit)
        return loaded[kit]

    return load


def tolerance(axis):
    return 1e-9 * max(1.0, abs(float(axis[-1])))


def near_grid(rng, axis):
    # on a grid value, within its tolerance, just beyond it, at an end or between two values
    index = int(rng.integers(axis.size))
    value, step = float(axis[index]), tolerance(axis)
    kind = rng.integers(7)
    if kind == 0:
        return value
    if kind == 1:
        return value + float(rng.uniform(-0.9, 0.9)) * step
    if kind == 2 and 0 < index < axis.size - 1:
        return value + float(rng.choice([-1.5, 1.5])) * step
    if kind == 3:
        return float(axis[0]) if rng.integers(2) else float(axis[-1])
    return float(rng.uniform(axis[0], axis[-1]))


def length_of(rng, table, on_grid=False):
    # on a grid value, within its tolerance, at an end, just beyond a value or between two values
    axis = table.lengths_um
    index = int(rng.integers(axis.size))
    value, step = float(axis[index]), tolerance(axis)
    kind = rng.integers(3 if on_grid else 6)
    if kind == 0:
        return value
    if kind == 1:
        return value + float(rng.uniform(-0.9, 0.9)) * step
    if kind == 2:
        end = float(axis[0]) if rng.integers(2) else float(axis[-1])
        return end + float(rng.choice([-0.9, 0.0, 0.9])) * step
    if kind == 3 and 0 < index < axis.size - 1:
        return value + float(rng.choice([-1.5, 1.5])) * step
    return float(np.exp(rng.uniform(np.log(axis[0]), np.log(axis[-1]))))


def width_of(rng, table):
    # a tabled width, now and then within its tolerance
    width = float(rng.choice(table.finger_widths_um))
    return width + float(rng.uniform(-0.9, 0.9)) * 1e-9 if rng.integers(4) == 0 else width


def each(value, count):
    return list(value) if isinstance(value, list) else [value] * count


def reach(table, point, width, length, vds, vsb):
    # the log ID/W that every length of the blend reaches, as at_density checks it
    p, w, tabled, vsb_weights, vds_weights = table._places_of(point, width, length, vds, vsb)
    least, greatest = -math.inf, math.inf
    for l, _ in tabled:
        rising = np.maximum.accumulate(table._blend((p, w, l), (vsb_weights, vds_weights), quantity=0))
        least, greatest = max(least, float(rising[0])), min(greatest, float(rising[-1]))
    return least, greatest


def density(rng, table, point, width, length, vds, vsb):
    # spread in log over the reach, with its ends and tabled values now and then
    least, greatest = reach(table, point, width, length, vds, vsb)
    kind = rng.integers(10)
    if kind == 0:
        at = least
    elif kind == 1:
        at = greatest
    elif kind == 2:
        tabled = table._stacked[table.point_index(point), table.width_index(width), :, :, :, 0].reshape(-1)
        tabled = tabled[(tabled >= least) & (tabled <= greatest)]
        at = float(rng.choice(tabled)) if tabled.size else greatest
    else:
        at = float(rng.uniform(least, greatest))
    found = math.exp(at)
    # the log of the exponential can land a bit beyond the reach
    return found if least <= math.log(found) <= greatest else math.exp(0.5 * (least + greatest))


def gate(rng, table):
    # on and off the VGS grid, at both ends and within a rounding of a grid value
    axis = table.vgs
    kind = rng.integers(6)
    if kind == 0:
        return float(axis[0])
    if kind == 1:
        return float(axis[-1])
    if kind == 2:
        return float(axis[rng.integers(axis.size)])
    if kind == 3:
        return float(np.nextafter(axis[rng.integers(1, axis.size - 1)], rng.choice([-1.0, 3.0])))
    return float(rng.uniform(axis[0], axis[-1]))


def batch_of(rng, table, kind, mixed=False, count=None):
    count = count or int(rng.integers(1, 17))
    if mixed:
        # every L on the grid now and then, and the width or L shared now and then
        on_grid = rng.integers(4) == 0
        width = [width_of(rng, table) for _ in range(count)]
        length = [length_of(rng, table, on_grid) for _ in range(count)]
        shared = rng.integers(8)
        if shared == 0:
            width = width[0]
        elif shared == 1:
            length = length[0]
    else:
        width, length = float(rng.choice(table.finger_widths_um)), length_of(rng, table)
    points = [str(rng.choice([point.name for point in table.points])) for _ in range(count)]
    vds = [near_grid(rng, table.vds) for _ in range(count)]
    vsb = [near_grid(rng, table.vsb) for _ in range(count)]
    if kind == "density":
        sizes = zip(points, each(width, count), each(length, count), vds, vsb)
        given = [density(rng, table, *element) for element in sizes]
    else:
        given = [gate(rng, table) for _ in range(count)]
    return points, width, length, given, vds, vsb


def bits(values):
    return np.asarray(values, dtype=np.float64).view(np.int64)


def compare(table, kind, arguments):
    # every field of every element against the single lookup
    points, width, length, given, vds, vsb = arguments
    widths, lengths = each(width, len(points)), each(length, len(points))
    single = table.at_density if kind == "density" else table.at_vgs
    many = table.at_density_many if kind == "density" else table.at_vgs_many
    sizes = [np.array(value) if isinstance(value, list) else value for value in (width, length)]
    found = many(points, *sizes, np.array(given), np.array(vds), np.array(vsb))
    expected = [single(*element) for element in zip(points, widths, lengths, given, vds, vsb)]
    mismatches = []
    for name in FIELDS:
        batch = getattr(found, name)
        assert batch.dtype == np.float64 and batch.shape == (len(points),)
        reference = np.array([getattr(point, name) for point in expected])
        for k in np.flatnonzero(bits(batch) != bits(reference)):
            difference = float(abs(batch[k] - reference[k]) / max(abs(reference[k]), 1e-300))
            mismatches.append((difference, name, points[k], widths[k], lengths[k], given[k], vds[k], vsb[k]))
    return len(points), mismatches


def compare_batches(tables, kit, kind, seed, batches, mixed):
    # the batches of every device of a kit against the single lookups, failing on the worst field
    rng = np.random.default_rng(seed + 2 * list(Kit).index(kit) + (kind == "gate"))
    covered, mismatches = 0, []
    devices = tables(kit).devices
    for device, table in devices.items():
        for number in range(batches // len(devices)):
            # with mixed sizes, one batch of the sizer's size, then small ones
            count = (300 if number == 0 else int(rng.integers(1, 33))) if mixed else None
            count, found = compare(table, kind, batch_of(rng, table, kind, mixed=mixed, count=count))
            covered += count
            mismatches += [(device,) + mismatch for mismatch in found]
    assert covered > 12000
    if mismatches:
        worst = max(mismatches, key=lambda mismatch: mismatch[1])
        pytest.fail(f"{len(mismatches)} fields differ, the most by {worst[1]:.3g} relative, in {worst[0]} {worst[2:]}")


@pytest.mark.parametrize("kind", ["density", "gate"])
@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_batches_equal_single_lookups_to_the_last_bit(tables, kit, kind):
    compare_batches(tables, kit, kind, 20, BATCHES_PER_KIT, mixed=False)


@pytest.mark.parametrize("kind", ["density", "gate"])
@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_batches_of_mixed_widths_and_lengths_equal_single_lookups_to_the_last_bit(tables, kit, kind):
    compare_batches(tables, kit, kind, 40, MIXED_BATCHES_PER_KIT, mixed=True)


def test_a_falling_and_flat_current_blends_to_the_last_bit():
    # ID/W rises, falls back and stays flat before rising again, so the running maximum and
    # np.interp's handling of flat stretches both come into play
    axes = {
        "finger_widths_um": [1.0],
        "lengths_um": [0.15, 0.6],
        "vsb": [0.0, 0.4],
        "vds": [0.5, 1.0],
        "vgs": np.linspace(0.0, 0.5, 11),
    }
    shape = (len(POINTS), 1, 2, 2, 2, 11)
    index = np.indices(shape)
    vgs = axes["vgs"][index[5]]
    curve = np.array([-20, -19, -18.5, -18.7, -18.5, -18.5, -18.2, -17, -16, -15.5, -15.0])
    log_id_w = curve[index[5]] + 0.5 * index[2] + 0.1 * index[3] + 0.2 * index[4] * (index[5] > 3)
    data = {
        "gm_id": 20 - 20 * vgs,
        "id_w": np.exp(log_id_w),
        "gm_gds": 100 + 100 * vgs,
        "cgg_w": 1e-15 * (1 + vgs),
        "vt": 0.4 + 0.1 * index[2] + 0 * vgs,
        "vdsat": 0.05 + 0.5 * vgs,
    }
    table = DeviceTable(Kit.SKY130, "nfet_01v8", POINTS, axes, data)
    rng = np.random.default_rng(7)
    tabled = [math.exp(value) for value in np.log(data["id_w"]).reshape(-1)]
    for number in range(400):
        mixed = number % 2 == 1
        points, width, length, _, vds, vsb = batch_of(rng, table, "gate", mixed)

        # currents on the flat stretch where the grid and the log allow, else anywhere in reach
        given = []
        for element in zip(points, each(width, len(points)), each(length, len(points)), vds, vsb):
            least, greatest = reach(table, *element)
            current = float(rng.choice(tabled))
            if rng.integers(2) or not least <= math.log(current) <= greatest:
                current = density(rng, table, *element)
            given.append(current)

        assert compare(table, "density", (points, width, length, given, vds, vsb))[1] == []
        assert compare(table, "gate", batch_of(rng, table, "gate", mixed))[1] == []


def error_of(method, *arguments):
    with pytest.raises(TableError) as caught:
        method(*arguments)
    return str(caught.value)


# widths and lengths that carry good_batch at every point, with L between grid values or on them
GOOD_WIDTHS = [1.0, 2.0, 4.0, 1.0, 2.0, 4.0, 1.0, 2.0]
GOOD_LENGTHS = {
    "between": [0.5, 0.6, 1.0, 0.3, 0.7, 0.45, 0.25, 0.8],
    "on the grid": [0.5, 0.7, 1.0, 0.35, 0.5, 0.7, 0.25, 0.5],
}


def good_batch(table, count=8):
    points = [NAMES[k % len(NAMES)] for k in range(count)]
    vds = [float(table.vds[len(table.vds) // 2]) + 0.013 * k for k in range(count)]
    vsb = [0.0] * count
    id_w = [1e-6 * (1 + k) for k in range(count)]
    vgs = [0.6 + 0.05 * k for k in range(count)]
    return points, id_w, vgs, vds, vsb


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_one_element_off_the_table_fails_as_its_single_lookup(tables, kit):
    device = kit.mosfet_names[0]
    table = tables(kit).device(device)
    high = float(table.vgs[-1])
    breaks = {
        "vds": [float(table.vds[0]) - 0.01, float(table.vds[-1]) + 0.01, math.nan],
        "vsb": [-0.001, float(table.vsb[-1]) + 0.05],
        "id_w": [0.0, -1e-6, 10.0, 1e-30, math.nan],
        "vgs": [-0.01, high + 0.01],
        "point": ["tt_warm"],
    }
    for name, values in breaks.items():
        for value, place in itertools.product(values, (0, 3, 7)):
            points, id_w, vgs, vds, vsb = good_batch(table)
            columns = {"point": points, "id_w": id_w, "vgs": vgs, "vds": vds, "vsb": vsb}
            columns[name][place] = value

            # each lookup with the arguments that it takes
            lookups = []
            if name != "vgs":
                lookups.append((table.at_density, tables(kit).at_density_many, id_w))
            if name != "id_w":
                lookups.append((table.at_vgs, tables(kit).at_vgs_many, vgs))
            for single, many, given in lookups:
                expected = error_of(single, points[place], 1.0, 0.5, given[place], vds[place], vsb[place])
                assert error_of(many, device, points, 1.0, 0.5, given, vds, vsb) == expected


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_of_two_failing_elements_the_first_names_the_error(tables, kit):
    table = tables(kit).device(kit.mosfet_names[-1])
    points, id_w, vgs, vds, vsb = good_batch(table)
    vsb[2] = -0.5
    id_w[5] = 10.0
    expected = error_of(table.at_density, points[2], 1.0, 0.7, id_w[2], vds[2], vsb[2])
    assert error_of(table.at_density_many, points, 1.0, 0.7, id_w, vds, vsb) == expected

    # a current out of reach shows only after the blend, yet it comes first
    points, id_w, vgs, vds, vsb = good_batch(table)
    id_w[1] = 1e-30
    vds[4] = 99.0
    expected = error_of(table.at_density, points[1], 1.0, 0.7, id_w[1], vds[1], vsb[1])
    assert "uA/um lies outside" in expected
    assert error_of(table.at_density_many, points, 1.0, 0.7, id_w, vds, vsb) == expected

    points, id_w, vgs, vds, vsb = good_batch(table)
    points[3], vgs[6] = "ss", -1.0
    expected = error_of(table.at_vgs, points[3], 1.0, 0.7, vgs[3], vds[3], vsb[3])
    assert error_of(table.at_vgs_many, points, 1.0, 0.7, vgs, vds, vsb) == expected


def lookups_of(table, tables, id_w, vgs):
    # single lookup, its batch through Tables, and the values it takes
    return (
        (table.at_density, partial(tables.at_density_many, table.device), id_w),
        (table.at_vgs, partial(tables.at_vgs_many, table.device), vgs),
    )


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_one_element_off_the_widths_or_lengths_fails_as_its_single_lookup(tables, kit):
    table = tables(kit).device(kit.mosfet_names[0])
    axis, step = table.lengths_um, tolerance(table.lengths_um)
    breaks = {
        "width": [3.0, 2.0 + 2e-9, 0.0, math.inf, math.nan],
        "length": [float(axis[0]) - 1.5 * step, float(axis[-1]) + 1.5 * step, 0.01, 0.0, -0.5, 10.0, math.nan],
    }
    for grid, good_lengths in GOOD_LENGTHS.items():
        # the good batch passes
        points, id_w, vgs, vds, vsb = good_batch(table)
        for _, many, given in lookups_of(table, tables(kit), id_w, vgs):
            many(points, GOOD_WIDTHS, good_lengths, given, vds, vsb)

        # the other size per element or shared
        for (name, values), shared in itertools.product(breaks.items(), (False, True)):
            for value, place in itertools.product(values, (0, 3, 7)):
                sizes = {"width": list(GOOD_WIDTHS), "length": list(good_lengths)}
                sizes[name][place] = value
                if shared:
                    other = "length" if name == "width" else "width"
                    sizes[other] = sizes[other][0]
                widths, lengths = each(sizes["width"], 8), each(sizes["length"], 8)
                for single, many, given in lookups_of(table, tables(kit), id_w, vgs):
                    element = (points[place], widths[place], lengths[place], given[place], vds[place], vsb[place])
                    found = error_of(many, points, sizes["width"], sizes["length"], given, vds, vsb)
                    assert found == error_of(single, *element), (grid, name, value, place, shared)


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_of_two_elements_off_the_widths_or_lengths_the_first_names_the_error(tables, kit):
    table = tables(kit).device(kit.mosfet_names[-1])
    off = {"width": 3.0, "length": 5.0, "vsb": -0.5}
    for first, second in (("width", "length"), ("length", "width"), ("vsb", "width"), ("length", "vsb")):
        points, id_w, vgs, vds, vsb = good_batch(table)
        columns = {"width": list(GOOD_WIDTHS), "length": list(GOOD_LENGTHS["between"]), "vsb": vsb}
        columns[first][2] = off[first]
        columns[second][5] = off[second]
        widths, lengths = columns["width"], columns["length"]
        for single, many, given in lookups_of(table, tables(kit), id_w, vgs):
            expected = error_of(single, points[2], widths[2], lengths[2], given[2], vds[2], vsb[2])
            assert error_of(many, points, widths, lengths, given, vds, vsb) == expected, (first, second)

    # a current out of reach shows only after the blend, yet it comes before an L off the table
    points, id_w, vgs, vds, vsb = good_batch(table)
    widths, lengths = list(GOOD_WIDTHS), list(GOOD_LENGTHS["between"])
    id_w[1], lengths[4] = 1e-30, 5.0
    expected = error_of(table.at_density, points[1], widths[1], lengths[1], id_w[1], vds[1], vsb[1])
    assert "uA/um lies outside" in expected
    assert error_of(table.at_density_many, points, widths, lengths, id_w, vds, vsb) == expected


def test_widths_lengths_points_and_shapes_off_the_batch_fail_clearly(tables):
    table = tables(Kit.SKY130).device("nfet_01v8")
    points, id_w, vgs, vds, vsb = good_batch(table, 5)
    with pytest.raises(TableError, match="finger width 3 um of nfet_01v8 is not tabled, the tabled widths are 1, 2, 4 um"):
        table.at_density_many(points, 3.0, 0.5, id_w, vds, vsb)
    with pytest.raises(TableError, match="finger width 3 um of nfet_01v8 is not tabled"):
        table.at_vgs_many(points, 3.0, 0.5, vgs, vds, vsb)
    with pytest.raises(TableError, match="L of 5 lies outside the table's 0.15 to 4"):
        table.at_vgs_many(points, 1.0, 5.0, vgs, vds, vsb)
    with pytest.raises(TableError, match="the nfet_01v8 table has no point 'typical'"):
        table.at_density_many(["tt", "typical", "ss_hot", "ff_cold", "tt"], 1.0, 0.5, id_w, vds, vsb)
    with pytest.raises(TableError, match=r"vds must hold one value per point name, 5 in all, but has shape \(4,\)"):
        table.at_density_many(points, 1.0, 0.5, id_w, vds[:4], vsb)
    with pytest.raises(TableError, match=r"vgs must hold one value per point name, 5 in all, but has shape \(6,\)"):
        table.at_vgs_many(points, 1.0, 0.5, vgs + [0.7], vds, vsb)
    with pytest.raises(TableError, match=r"id_w must hold one value per point name, 5 in all, but has shape \(\)"):
        table.at_density_many(points, 1.0, 0.5, 1e-6, vds, vsb)
    with pytest.raises(TableError, match=r"finger_width_um must hold one value per point name, .* has shape \(4,\)"):
        table.at_density_many(points, [1.0, 2.0, 4.0, 1.0], 0.5, id_w, vds, vsb)
    with pytest.raises(TableError, match=r"l_um must hold one value per point name, 5 in all, but has shape \(6,\)"):
        table.at_vgs_many(points, 1.0, np.full(6, 0.5), vgs, vds, vsb)
    with pytest.raises(TableError, match=r"l_um must hold one value per point name, 5 in all, but has shape \(5, 1\)"):
        table.at_density_many(points, [1.0] * 5, np.full((5, 1), 0.5), id_w, vds, vsb)
    with pytest.raises(TableError, match="the batch is empty"):
        table.at_density_many([], 1.0, 0.5, [], [], [])
    with pytest.raises(TableError, match="the batch is empty"):
        tables(Kit.SKY130).at_vgs_many("nfet_01v8", (), 1.0, 0.5, np.array([]), np.array([]), np.array([]))
    with pytest.raises(TableError, match="no table for device 'nfet_5v0'"):
        tables(Kit.SKY130).at_density_many("nfet_5v0", points, 1.0, 0.5, id_w, vds, vsb)


def test_a_batch_returns_one_array_per_field(tables):
    table = tables(Kit.SG13G2).device("sg13_lv_pmos")
    points, id_w, vgs, vds, vsb = good_batch(table, 3)
    found = tables(Kit.SG13G2).at_density_many("sg13_lv_pmos", points, 2.0, 0.3, id_w, vds, vsb)
    assert isinstance(found, OperatingPoints)
    expected = [table.at_density(point, 2.0, 0.3, *element) for point, *element in zip(points, id_w, vds, vsb)]
    for name in FIELDS:
        assert bits(getattr(found, name)).tolist() == bits([getattr(point, name) for point in expected]).tolist()
