import os
import re
import subprocess

import pytest

# start-up lines of a deck's folder; sign-off writes the second set for sky130A
THREADS = ("set num_threads=1",)
SKY130_SIGNOFF = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")


def run(folder, text, init=THREADS, deck="deck.spice", timeout=120):
    """One batch run of ngspice on a deck written into folder, on one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    try:
        return subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        pytest.fail("ngspice is not on the path")


def output(folder, text, init=THREADS):
    """What a run that must succeed printed."""
    result = run(folder, text, init)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return result.stdout


def figure(text, name):
    """The last figure printed as "name = number"."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    assert found, f"ngspice printed no {name}:\n{text[-3000:]}"
    return float(found[-1])
