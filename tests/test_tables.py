import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from saa_size import cli, spice
from saa_size.kits import Kit, KitError
from saa_size.tables import (
    AXES,
    KIT_POINTS,
    POINTS,
    QUANTITIES,
    DeviceTable,
    Point,
    TableError,
    Tables,
    _crossing,
    build_tables,
    grid_for,
    points_for,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tables"
BUILT = ROOT / "build" / "tables"

# a grid point of each device in moderate inversion, with decks that this test writes itself
# rather than the tables' deck writer
SECOND_SIMULATION = {
    Kit.SKY130: {
        "point": "ss_hot",
        "saturation": "vdsat",
        "library": "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice ss",
        "temp": 125,
        "unit": "",
        "devices": {
            "nfet_01v8": ("sky130_fd_pr__nfet_01v8", "@m.{name}.msky130_fd_pr__nfet_01v8", "id", 1, 11),
            "pfet_01v8": ("sky130_fd_pr__pfet_01v8", "@m.{name}.msky130_fd_pr__pfet_01v8", "id", -1, 18),
        },
    },
    Kit.SG13G2: {
        "point": "ff_cold",
        "saturation": "vdss",
        "library": "cornerMOSlv.lib mos_ff",
        "temp": -40,
        "unit": "u",
        "devices": {
            "sg13_lv_nmos": ("sg13_lv_nmos", "@n.{name}.nsg13_lv_nmos", "ids", 1, 7),
            "sg13_lv_pmos": ("sg13_lv_pmos", "@n.{name}.nsg13_lv_pmos", "ids", -1, 8),
        },
    },
}


def committed(kit):
    return Tables.load(kit, CASES / kit.value)


def run_ngspice(kit, folder, deck):
    (folder / "deck.spice").write_text(deck)
    log = folder / "ngspice.log"
    status = spice.run(kit, folder, "deck.spice", log)
    assert status == 0, log.read_text()
    return log.read_text()


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_table_points_against_a_separate_operating_point(kit, tmp_path):
    case = SECOND_SIMULATION[kit]
    tables = committed(kit)
    step = 0.002
    library = case["library"].format(pdk=os.environ["PDK_ROOT"])
    lines = ["* operating points of single devices", f".lib {library}", f".temp {case['temp']}"]
    biased = []
    for device, (model, path, current, sign, vgs_index) in case["devices"].items():
        table = tables.device(device)
        vgs, vds, vsb = table.vgs[vgs_index], table.vds[1], table.vsb[1]
        for w, width in enumerate(table.finger_widths_um):
            name = f"x{device}_{w}"
            lines.append(f"{name} {name}_d {name}_g 0 {name}_b {model} w={width:g}{case['unit']} l=1{case['unit']}")
            lines.append(f"v{name}_d {name}_d 0 {sign * vds:g}")
            lines.append(f"v{name}_g {name}_g 0 {sign * vgs:g}")
            lines.append(f"v{name}_b {name}_b 0 {-sign * vsb:g}")
            biased.append((name, path.format(name=name), current, sign, vgs))

    lines += [".control", "op"]
    for name, probe, current, _, _ in biased:
        lines.append(
            f'echo "{name} id = $&{probe}[{current}] gm = $&{probe}[gm] gds = $&{probe}[gds] '
            f'vth = $&{probe}[vth] vdsat = $&{probe}[{case["saturation"]}] terminal = $&i(v{name}_d)"'
        )

    # the terminal current a step either side, for a slope of its own
    for label, offset in (("up", step), ("down", -step)):
        for name, _, _, sign, vgs in biased:
            lines.append(f"alter v{name}_g dc = {sign * (vgs + offset):g}")
        lines.append("op")
        for name, *_ in biased:
            lines.append(f'echo "{label} {name} terminal = $&i(v{name}_d)"')
    lines += [".endc", ".end"]
    output = run_ngspice(kit, tmp_path, "\n".join(lines) + "\n")

    def figures(prefix):
        match = re.search(rf"^{prefix} (.*)$", output, re.MULTILINE)
        assert match, output
        return {key: float(value) for key, value in re.findall(r"(\w+) = (\S+)", match.group(1))}

    for device, (_, _, _, _, vgs_index) in case["devices"].items():
        table = tables.device(device)
        for w, width in enumerate(table.finger_widths_um):
            name = f"x{device}_{w}"
            at, up, down = figures(name), figures(f"up {name}"), figures(f"down {name}")
            index = (table.point_index(case["point"]), w, 1, 1, 1, vgs_index)
            tabled = {quantity: table.data[quantity][index] for quantity in QUANTITIES}
            assert 8 < tabled["gm_id"] < 20, f"{device}: the chosen point is not in moderate inversion"

            drain = abs(at["terminal"])
            assert tabled["id_w"] == pytest.approx(drain / width, rel=0.01)
            assert tabled["gm_id"] == pytest.approx(at["gm"] / abs(at["id"]), rel=0.01)
            assert tabled["gm_gds"] == pytest.approx(at["gm"] / at["gds"], rel=0.01)
            assert tabled["vt"] == pytest.approx(abs(at["vth"]), rel=0.01)
            assert tabled["vdsat"] == pytest.approx(abs(at["vdsat"]), rel=0.01)

            # The table holds the model's own gm, and the source resistance lowers the terminal
            # slope by gm times a few tens of ohms, well under 2% here.
            slope = (abs(up["terminal"]) - abs(down["terminal"])) / (2 * step)
            assert tabled["gm_id"] == pytest.approx(slope / drain, rel=0.02)


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_gate_capacitance_against_an_ac_gate_current(kit, tmp_path):
    case = SECOND_SIMULATION[kit]
    device, (model, _, _, sign, vgs_index) = next(iter(case["devices"].items()))
    table = committed(kit).device(device)
    vgs, vds = table.vgs[vgs_index], table.vds[1]
    deck = "\n".join([
        "* gate capacitance from the gate current at 1 MHz",
        f".lib {case['library'].format(pdk=os.environ['PDK_ROOT'])}",
        f".temp {case['temp']}",
        f"xm d g 0 0 {model} w=2{case['unit']} l=1{case['unit']}",
        f"vd d 0 {sign * vds:g}",
        f"vg g 0 dc {sign * vgs:g} ac 1",
        ".control",
        "ac lin 1 1e6 1e6",
        "let capacitance = -imag(i(vg)) / (2 * pi * 1e6)",
        'echo "cgg = $&capacitance"',
        ".endc",
        ".end",
    ]) + "\n"
    measured = float(re.search(r"^cgg = (\S+)$", run_ngspice(kit, tmp_path, deck), re.MULTILINE).group(1))
    index = (table.point_index(case["point"]), table.width_index(2.0), 1, 0, 1, vgs_index)
    assert table.data["cgg_w"][index] * 2.0 == pytest.approx(measured, rel=0.03)


@pytest.mark.parametrize("kit, device, point", [(Kit.SKY130, "nfet_01v8", "ss_hot"), (Kit.SG13G2, "sg13_lv_pmos", "tt")])
def test_the_command_rebuilds_the_committed_tables(kit, device, point, tmp_path, capsys):
    status = cli.main([
        "tables", "--kit", kit.value, "--grid", "reduced", "--devices", device, "--points", point,
        "--no-plots", "--jobs", "1", "--out", str(tmp_path / "tables"),
    ])
    assert status == 0
    assert "1 of 1 runs done" in capsys.readouterr().out
    rebuilt = DeviceTable.load(tmp_path / "tables" / f"{device}.npz", kit, device)
    stored = committed(kit).device(device)
    for name in AXES:
        assert np.array_equal(getattr(rebuilt, name), getattr(stored, name)), name
    for name in QUANTITIES:
        assert np.allclose(rebuilt.data[name][0], stored.data[name][stored.point_index(point)], rtol=1e-6, atol=0), name


def test_committed_tables_hold_every_device_and_point():
    for kit, devices in ((Kit.SKY130, 4), (Kit.SG13G2, 2)):
        tables = committed(kit)
        assert len(tables.devices) == devices
        for device, table in tables.devices.items():
            assert [point.name for point in table.points] == list(KIT_POINTS[kit])
            assert table.lengths_um[0] == kit.minimum_length_um(device)
            assert table.grid == "reduced"


def test_plot_is_written_beside_the_tables(tmp_path):
    build_tables(
        Kit.SG13G2, out=tmp_path / "tables", grid="reduced", devices=["sg13_lv_nmos"], points=["tt"],
        runs=tmp_path / "runs", progress=lambda message: None,
    )
    assert (tmp_path / "tables" / "sg13_lv_nmos_tt.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("kit", list(Kit), ids=lambda kit: kit.value)
def test_built_tables_cover_the_full_grid(kit):
    if not (BUILT / kit.value / "index.toml").is_file():
        pytest.fail(f"the {kit.value} tables are not built, run make tables first")
    tables = Tables.load(kit, BUILT / kit.value)
    high = round(kit.supply_range_v[1], 3)
    for device, table in tables.devices.items():
        assert table.grid == "full"
        assert [point.name for point in table.points] == list(KIT_POINTS[kit])
        assert list(table.finger_widths_um) == [1.0, 2.0, 4.0]
        assert table.lengths_um[0] == kit.minimum_length_um(device) and table.lengths_um[-1] == 4.0
        assert table.vgs[-1] == pytest.approx(high) and table.vds[-1] == pytest.approx(high)
        # The plan's bias of its devices reaches gm/ID = 15 at every point and finger width, but for
        # pfet_01v8_lvt at fs_hot, whose 1 um fingers peak between 14 and 15 /V.
        if kit is Kit.SKY130 and device == "pfet_01v8_lvt":
            assert 14.0 < table.gm_id_range("fs_hot", 1.0, 1.0, high / 2, 0.0)[1] < 15.0
        for point in table.points:
            for width in table.finger_widths_um:
                target = 14.0 if (device, point.name) == ("pfet_01v8_lvt", "fs_hot") else 15.0
                found = table.lookup(point.name, width, 1.0, target, vds=high / 2, vsb=0.0)
                assert 0 < found.vgs < high


def synthetic(points=(POINTS[0],), gm_id=None):
    # gm/ID falls by 40 /V per volt of VGS, from 30 /V plus 2 per length, 1 per VSB and 0.5 per VDS step
    axes = {
        "finger_widths_um": [1.0],
        "lengths_um": [0.15, 0.6],
        "vsb": [0.0, 0.4],
        "vds": [0.5, 1.0],
        "vgs": np.linspace(0.0, 0.5, 6),
    }
    shape = (len(points), 1, 2, 2, 2, 6)
    index = np.indices(shape)
    vgs = axes["vgs"][index[5]]
    length, vsb, vds = index[2], index[3], index[4]
    data = {
        "gm_id": 30 + 2 * length + vsb + 0.5 * vds - 40 * vgs if gm_id is None else gm_id,
        "id_w": np.exp(-20 + 10 * vgs + length),
        "gm_gds": 100 + 100 * vgs + 50 * vds,
        "cgg_w": 1e-15 * (1 + vgs),
        "vt": 0.4 + 0.1 * length + 0.01 * vsb + 0 * vgs,
        "vdsat": 0.05 + 0.5 * vgs + 0.02 * length + 0 * vds,
    }
    return DeviceTable(Kit.SKY130, "nfet_01v8", points, axes, data)


def test_interpolation_against_a_hand_calculation():
    # L = 0.3 um lies halfway between 0.15 and 0.6 um in log L, VSB = 0.1 V a quarter of the way
    # to 0.4 V and VDS = 0.75 V halfway between 0.5 and 1 V. Each length's curve is then
    # gm/ID = 30.5 + 2*l - 40*VGS, which reaches 20 /V at VGS = 0.2625 + 0.05*l.
    found = synthetic().lookup("tt", 1.0, 0.3, 20.0, vds=0.75, vsb=0.1)
    assert found.vgs == pytest.approx(0.2875)
    assert found.vt == pytest.approx(0.4525)
    assert found.id_w == pytest.approx(math.exp(-20 + 10 * 0.2875 + 0.5))
    assert found.gm_gds == pytest.approx(153.75)
    assert found.cgg_w == pytest.approx(1.2875e-15)
    assert found.vdsat == pytest.approx(0.05 + 0.5 * 0.2875 + 0.02 * 0.5)
    assert found.gm_id == 20.0


def test_lookup_on_grid_points_returns_the_tabled_values():
    table = committed(Kit.SKY130).device("nfet_01v8")
    index = (0, 1, 1, 0, 2, 14)
    found = table.lookup("tt", 2.0, 1.0, float(table.data["gm_id"][index]), vds=table.vds[2], vsb=0.0)
    assert found.vgs == pytest.approx(table.vgs[14])
    assert found.id_w == pytest.approx(table.data["id_w"][index], rel=1e-6)


def test_gm_id_range_keeps_what_both_lengths_reach_in_either_order():
    gm_id = np.zeros((1, 1, 2, 2, 2, 6))
    first, second = np.array([30, 28, 24, 18, 14, 10.0]), np.array([25, 24, 22, 19, 15, 12.0])
    for lower, upper in ((first, second), (second, first)):
        gm_id[0, 0, 0], gm_id[0, 0, 1] = lower, upper
        table = synthetic(gm_id=gm_id.copy())
        assert table.gm_id_range("tt", 1.0, 0.3, vds=0.5, vsb=0.0) == (12.0, 25.0)
        with pytest.raises(TableError, match="outside the 12.000 to 25.000"):
            table.lookup("tt", 1.0, 0.3, 26.0, vds=0.5, vsb=0.0)
        with pytest.raises(TableError, match="outside"):
            table.lookup("tt", 1.0, 0.3, 11.5, vds=0.5, vsb=0.0)


def test_crossing_takes_the_highest_vgs_in_either_order():
    assert _crossing(np.array([20, 18, 16, 15, 12, 8.0]), 15.5) == (2, pytest.approx(0.5))
    assert _crossing(np.array([20, 18, 15, 16, 12, 8.0]), 15.5) == (3, pytest.approx(0.125))
    assert _crossing(np.array([10, 25, 20, 5.0]), 22) == (1, pytest.approx(0.6))
    assert _crossing(np.array([25, 10, 20, 5.0]), 22) == (0, pytest.approx(0.2))
    assert _crossing(np.array([25, 10, 20, 5.0]), 5) == (3, 0.0)
    assert _crossing(np.array([25, 10, 20, 5.0]), 4.9) is None
    assert _crossing(np.array([25, 10, 20, 5.0]), 25.1) is None


def test_greatest_gm_id_sets_the_range_wherever_it_lies():
    for curve, greatest in (([10, 25, 20, 15, 5, 1.0], 25.0), ([25, 10, 20, 15, 5, 1.0], 25.0), ([20, 28, 22, 15, 5, 1.0], 28.0)):
        gm_id = np.broadcast_to(np.array(curve), (1, 1, 2, 2, 2, 6)).copy()
        assert synthetic(gm_id=gm_id).gm_id_range("tt", 1.0, 0.15, vds=0.5, vsb=0.0) == (1.0, greatest)


def thermal_case(limit_factor, point_name):
    # one gm/ID value set to a multiple of 1/UT at 125 C, in the curve of the named point
    points = points_for(Kit.SKY130, ["ss_cold", "ss_hot"])
    gm_id = np.broadcast_to(np.linspace(20, 5, 6), (2, 1, 2, 2, 2, 6)).copy()
    ss_hot = points[1]
    where = [point.name for point in points].index(point_name)
    gm_id[where, 0, 1, 1, 0, 0] = limit_factor / ss_hot.thermal_voltage
    return synthetic(points=points, gm_id=gm_id)


def test_gm_id_above_thermal_limit_is_rejected_at_its_own_temperature():
    # 1/UT is 29.15 /V at 125 C and 49.77 /V at -40 C
    assert thermal_case(0.999, "ss_hot")
    with pytest.raises(TableError, match=r"reaches 29\.17\d /V at ss_hot, above 1/UT = 29\.146 /V at 125 C"):
        thermal_case(1.001, "ss_hot")
    assert thermal_case(1.001, "ss_cold")
    with pytest.raises(TableError, match="at ss_cold"):
        thermal_case(1.71, "ss_cold")


def test_a_stored_table_that_breaks_the_thermal_limit_is_rejected(tmp_path):
    source = CASES / "sky130A" / "nfet_01v8.npz"
    with np.load(source) as stored:
        fields = dict(stored)
    point = [str(name) for name in fields["points"]].index("ff_hot")
    fields["gm_id"][point, 1, 0, 1, 2, 3] = 1.01 / points_for(Kit.SKY130, ["ff_hot"])[0].thermal_voltage
    with open(tmp_path / "nfet_01v8.npz", "wb") as handle:
        np.savez(handle, **fields)
    with pytest.raises(TableError, match="above 1/UT"):
        DeviceTable.load(tmp_path / "nfet_01v8.npz", Kit.SKY130, "nfet_01v8")


def test_missing_garbled_and_mismatched_tables_fail(tmp_path):
    with pytest.raises(TableError, match="nfet_01v8.npz is missing, build it with saa-size tables --kit sky130A"):
        Tables.load(Kit.SKY130, tmp_path)

    garbled = tmp_path / "garbled" / "nfet_01v8.npz"
    garbled.parent.mkdir()
    garbled.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        DeviceTable.load(garbled, Kit.SKY130, "nfet_01v8")

    with np.load(CASES / "sky130A" / "nfet_01v8.npz") as stored:
        fields = dict(stored)
    cases = {
        "lacks": {name: value for name, value in fields.items() if name != "gm_gds"},
        "holds nfet_01v8_lvt of sky130A, where nfet_01v8": {**fields, "device": np.array("nfet_01v8_lvt")},
        "not finite": {**fields, "vt": np.where(fields["vt"] > 0.5, np.nan, fields["vt"])},
        "vdsat holds values that are not positive": {**fields, "vdsat": np.where(fields["vgs"] < 0.1, 0.0, fields["vdsat"])},
        "has shape": {**fields, "id_w": fields["id_w"][:, :, :, :, :, :-1]},
        "does not rise strictly": {**fields, "vds": fields["vds"][::-1]},
        "format": {**fields, "format": np.array("another table")},
    }
    for message, case in cases.items():
        path = tmp_path / message.split()[0] / "nfet_01v8.npz"
        path.parent.mkdir()
        with open(path, "wb") as handle:
            np.savez(handle, **case)
        with pytest.raises(TableError, match=message):
            DeviceTable.load(path, Kit.SKY130, "nfet_01v8")


def test_requests_just_off_the_table_fail():
    tables = committed(Kit.SKY130)
    table = tables.device("nfet_01v8")
    least, greatest = table.gm_id_range("tt", 1.0, 1.0, vds=0.99, vsb=0.0)
    assert tables.lookup("nfet_01v8", "tt", 1.0, 1.0, greatest - 0.01, vds=0.99, vsb=0.0).vgs > 0
    with pytest.raises(TableError, match="no table for device 'nfet_5v0'"):
        tables.lookup("nfet_5v0", "tt", 1.0, 1.0, 15.0, vds=0.99, vsb=0.0)
    with pytest.raises(TableError, match="finger width 4 um of nfet_01v8 is not tabled, the tabled widths are 1, 2 um"):
        tables.lookup("nfet_01v8", "tt", 4.0, 1.0, 15.0, vds=0.99, vsb=0.0)
    with pytest.raises(TableError, match="L of 1.001 lies outside the table's 0.15 to 1"):
        tables.lookup("nfet_01v8", "tt", 1.0, 1.001, 15.0, vds=0.99, vsb=0.0)
    with pytest.raises(TableError, match="VDS of 0.494 lies outside the table's 0.495 to 1.98"):
        tables.lookup("nfet_01v8", "tt", 1.0, 1.0, 15.0, vds=0.494, vsb=0.0)
    with pytest.raises(TableError, match="VSB of -0.001 lies outside"):
        tables.lookup("nfet_01v8", "tt", 1.0, 1.0, 15.0, vds=0.99, vsb=-0.001)
    with pytest.raises(TableError, match="no point 'ss'"):
        tables.lookup("nfet_01v8", "ss", 1.0, 1.0, 15.0, vds=0.99, vsb=0.0)
    with pytest.raises(TableError, match="lies outside"):
        tables.lookup("nfet_01v8", "tt", 1.0, 1.0, greatest + 0.01, vds=0.99, vsb=0.0)
    with pytest.raises(TableError, match="lies outside"):
        tables.lookup("nfet_01v8", "tt", 1.0, 1.0, least - 0.01, vds=0.99, vsb=0.0)


def test_unknown_kits_devices_grids_and_points_fail(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--out", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert cli.main(["tables", "--kit", "sky130A", "--devices", "nfet_5v0", "--out", str(tmp_path)]) == 1
    assert "no device 'nfet_5v0'" in capsys.readouterr().err
    with pytest.raises(KitError, match="not a MOSFET"):
        build_tables(Kit.SKY130, out=tmp_path, devices=["res_xhigh_po"])
    with pytest.raises(TableError, match="no grid 'coarse'"):
        grid_for(Kit.SG13G2, "coarse")
    with pytest.raises(TableError, match="no process and temperature point 'tt_warm'"):
        build_tables(Kit.SG13G2, out=tmp_path, points=["tt_warm"])
    assert not any(tmp_path.iterdir())


def test_a_failed_ngspice_run_names_device_point_and_log_and_writes_no_table(tmp_path, fake_ngspice):
    out = tmp_path / "tables"
    for body, message in (("exit 3", "ngspice failed for sg13_lv_nmos at tt with exit 3"),
                          ("exit 0", "ngspice left no usable sweep for sg13_lv_nmos at tt")):
        with pytest.raises(TableError, match=message) as failure:
            build_tables(
                Kit.SG13G2, out=out, grid="reduced", devices=["sg13_lv_nmos"], points=["tt"],
                runs=tmp_path / "runs", ngspice=fake_ngspice(body), progress=lambda message: None,
            )
        assert str(tmp_path / "runs" / "sg13_lv_nmos_tt" / "ngspice.log") in str(failure.value)
        assert not out.exists()


def test_a_point_carries_its_thermal_voltage():
    assert Point("tt", "tt", 27.0).thermal_voltage == pytest.approx(0.025865, rel=1e-4)
    assert KIT_POINTS[Kit.SG13G2] == ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    assert len(POINTS) == len(KIT_POINTS[Kit.SKY130]) == 15
    with pytest.raises(TableError, match="no process and temperature point 'sf_warm'"):
        points_for(Kit.SKY130, ["sf_warm"])
