import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import ngspice_runs

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "build" / "signoff" / "chopamp_sky130" / "spec" / "chop" / "tt_sample_1"
STEP = ".param max_step = 0.1n"


def offset_at(folder, deck, step):
    """offset_uv of the sign-off run's deck of the sample, rerun with the given maximum step."""
    shutil.copy(SAMPLE / "cells.spice", folder / "cells.spice")
    changed = deck.replace(STEP, f".param max_step = {step}")
    result = ngspice_runs.run(folder, changed, init=ngspice_runs.SKY130_SIGNOFF, deck="run.sp", timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return ngspice_runs.figure(result.stdout, "offset_uv")


def test_half_the_step_reads_the_same_offset(tmp_path):
    # signoff sim draws its samples from seed 1 up and cannot run one alone, so the deck that the
    # sign-off run wrote for sample 1 is copied and run twice, changed in nothing but the step
    for name in ("run.sp", "cells.spice"):
        assert (SAMPLE / name).is_file(), f"{SAMPLE / name} is missing, run signoff run signoff/chopamp_sky130.toml first"
    deck = (SAMPLE / "run.sp").read_text()
    assert re.search(r"(?m)^\.option seed=1 ", deck), "the copied deck is not the run of sample 1"
    assert deck.count(STEP) == 1, f"the copied deck holds '{STEP}' {deck.count(STEP)} times, not once"
    assert not re.search(r"(?m)^\.param max_step\s*=", deck.replace(STEP, "")), "the sign-off run set max_step again"

    steps = ("0.1n", "0.05n")
    folders = [tmp_path / step for step in steps]
    for folder in folders:
        folder.mkdir()
    with ThreadPoolExecutor(len(steps)) as pool:
        coarse, fine = pool.map(lambda pair: offset_at(pair[0], deck, pair[1]), zip(folders, steps))
    print(f"sample 1 of chop at tt: offset {coarse:.1f} uV at a 0.1 ns step, {fine:.1f} uV at 0.05 ns")
    assert abs(coarse - fine) <= max(0.1 * abs(fine), 30.0)
