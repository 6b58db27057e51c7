from pathlib import Path

import pytest

from saa_size.kits import Kit
from saa_size.sizing import Sizer
from saa_size.spec import Spec
from saa_size.tables import Tables

SPEC = Path(__file__).resolve().parent.parent / "spec" / "chopamp.toml"


@pytest.fixture
def fake_ngspice(tmp_path):
    # a stand-in for ngspice that runs the given shell lines and nothing else
    def make(body):
        script = tmp_path / "fake_ngspice"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        return str(script)

    return make


@pytest.fixture(scope="module")
def sizer():
    # the full tables, which make tables builds before the tests
    return Sizer(Spec.load(SPEC), Kit.SKY130, Tables.load(Kit.SKY130))
