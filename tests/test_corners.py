import tomllib
from itertools import product
from pathlib import Path

import pytest

from saa_size.corners import (CI_CORNERS, CORNERS, CROSSINGS, PASSIVES, PROCESSES, SUPPLIES, TEMPERATURES_C,
                              CornerError, corner, point_name)
from saa_size.kits import Kit
from saa_size.sizing import Sizer
from saa_size.tables import AXES, KIT_POINTS, QUANTITIES, DeviceTable, TableError, Tables

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "chopamp_sky130.limits.toml"


def test_grid_holds_every_combination_of_the_ranges_once():
    def settings(found):
        return found.process, found.supply, found.temp_c, found.passives

    assert CORNERS[0].name == "tt" and settings(CORNERS[0]) == ("tt", "nominal", 27.0, "nom")
    found = [settings(c) for c in CORNERS[1:]]
    expected = [(process, supply, temp_c, passives)
                for process, temp_c, supply, passives in product(PROCESSES, TEMPERATURES_C, SUPPLIES, PASSIVES)]
    assert sorted(found) == sorted(expected) and len(found) == len(expected) == 40
    assert len({c.name for c in CORNERS}) == 41
    assert set(CROSSINGS) | set(CI_CORNERS) == set(CORNERS) and not set(CROSSINGS) & set(CI_CORNERS)


def test_ci_corners_are_those_of_the_locked_limits():
    locked = {table["name"]: table for table in tomllib.loads(LIMITS.read_text())["corner"]}
    assert [c.name for c in CI_CORNERS] == list(locked)
    for found in CI_CORNERS:
        table = locked[found.name]
        assert found.process == table["process"]
        assert found.supply_v(Kit.SKY130) == table["vdd"]
        assert found.temp_c == table["temp"]
        assert {"low": "low", "high": "high", "nom": None}[found.passives] == table.get("res") == table.get("cap")


def test_crossing_names_spell_their_settings():
    found = corner("sf_cold_lowvdd_lowrc")
    assert (found.process, found.supply, found.temp_c, found.passives, found.ci) == ("sf", "low", -40.0, "low", False)
    assert found.supply_v(Kit.SKY130) == 1.62
    hot = corner("fs_hot_highvdd_highrc")
    assert (hot.process, hot.supply, hot.temp_c, hot.passives) == ("fs", "high", 125.0, "high")
    with pytest.raises(CornerError, match="no corner 'slow_cold'"):
        corner("slow_cold")


def test_points_of_the_grid():
    assert point_name("tt", 27.0) == "tt"
    assert point_name("tt", -40.0) == "tt_cold"
    assert point_name("sf", 125.0) == "sf_hot"
    assert point_name("fs", 27.0) == "fs_room"
    with pytest.raises(CornerError, match="no table point at 85 C"):
        point_name("ss", 85.0)
    assert {c.point for c in CORNERS} <= set(KIT_POINTS[Kit.SKY130])
    assert len(KIT_POINTS[Kit.SKY130]) == 15


def without_last_point(tables):
    # a slice keeps the tables as views, so that no copy of the full tables is made
    devices = {}
    for device, table in tables.devices.items():
        axes = {name: getattr(table, name) for name in AXES}
        data = {name: table.data[name][:-1] for name in QUANTITIES}
        devices[device] = DeviceTable(table.kit, device, table.points[:-1], axes, data, grid=table.grid)
    return Tables(tables.kit, devices)


def test_a_missing_table_point_is_an_error_that_names_it(sizer):
    trimmed = without_last_point(sizer.tables)
    missing = sizer.tables.device("nfet_01v8").points[-1].name
    assert missing == "fs_hot"
    lacking = Sizer(sizer.spec, Kit.SKY130, trimmed)
    design = lacking.build(lacking.first_choices(), 48e-6)
    lacking.operating_point(design, corner("tt"))
    with pytest.raises(TableError, match="has no point 'fs_hot'"):
        lacking.operating_point(design, corner("fs_hot_lowvdd_lowrc"))
    verdict = lacking.judge(design)
    assert not verdict.feasible and "has no point 'fs_hot'" in verdict.reason
