import json
from pathlib import Path

import pytest

import saa_size
from saa_size import Kit, Spec, size_chopamp

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "sky130A" / "chopamp" / "sizing.json"
CALL = 'size_chopamp(Spec.load(path), kit=Kit.SKY130, objective="area")'


def test_the_package_exports_its_public_names():
    names = {"size_chopamp", "Spec", "Kit", "build_tables", "Tables", "fit_mismatch", "Mismatch"}
    assert set(saa_size.__all__) == names
    for name in names:
        assert callable(getattr(saa_size, name)), name


def test_the_readme_call_sizes_the_amplifier_as_the_command_does():
    assert CALL in (ROOT / "README.md").read_text()
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is not built, run make chopamp first")
    path = ROOT / "spec" / "chopamp.toml"
    result = size_chopamp(Spec.load(path), kit=Kit.SKY130, objective="area")

    # the same devices and area as the sizing that the views are built from
    written = json.loads(SIZING.read_text())
    assert json.loads(json.dumps(result.cells)) == written["cells"]
    assert round(result.area_um2, 1) == written["area_um2"]
    assert result.devices and result.figures
