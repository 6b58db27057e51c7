import pytest


@pytest.fixture
def fake_ngspice(tmp_path):
    # a stand-in for ngspice that runs the given shell lines and nothing else
    def make(body):
        script = tmp_path / "fake_ngspice"
        script.write_text("#!/bin/sh\n" + body + "\n")
        script.chmod(0o755)
        return str(script)

    return make
