import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed

from .kits import Kit


class SpiceError(RuntimeError):
    pass


# where ngspice keeps each model's operating point, and the names of its saturation voltage and
# overlap capacitances
PROBES = {
    Kit.SKY130: {"path": "@m.{instance}.m{model}", "current": "id", "saturation": "vdsat", "overlaps": ("cgso", "cgdo")},
    Kit.SG13G2: {"path": "@n.{instance}.n{model}", "current": "ids", "saturation": "vdss",
                 "overlaps": ("cgsol", "cgdol")},
}


def available_cores():
    return len(os.sched_getaffinity(0))


def prepare(kit, folder, pdk_root=None):
    parts = []
    kit_init = kit.spice_init(pdk_root)
    if kit_init is not None:
        parts.append(kit_init.read_text())

    # An ngspice built with OpenMP runs two threads unless told otherwise and ignores
    # OMP_NUM_THREADS, which oversubscribes the cores once every core runs a worker.
    parts.append("set num_threads=1\n")
    (folder / ".spiceinit").write_text("\n".join(parts))


def environment(kit, pdk_root=None):
    return {**os.environ, "OMP_NUM_THREADS": "1", "PDK_ROOT": str(kit.pdk_root(pdk_root)), "PDK": kit.value}


def run(kit, folder, deck, log, ngspice="ngspice", pdk_root=None):
    prepare(kit, folder, pdk_root)
    with open(log, "w") as handle:
        try:
            return subprocess.run(
                [ngspice, "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                env=environment(kit, pdk_root),
            ).returncode
        except OSError as error:
            raise SpiceError(f"ngspice could not start: {error}") from None


def run_deck(kit, folder, deck, where, ngspice="ngspice", pdk_root=None):
    # a fresh folder each time, so that no raw file of an earlier run is read back
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.spice").write_text(deck)
    log = folder / "ngspice.log"
    try:
        status = run(kit, folder, "deck.spice", log, ngspice=ngspice, pdk_root=pdk_root)
    except SpiceError as error:
        raise SpiceError(f"{error}, for {where}") from None
    if status != 0:
        raise SpiceError(f"ngspice failed for {where} with exit {status}, see {log}")
    return log


def run_parallel(tasks, jobs, error_type, report):
    # every task runs to its end, and the failures of all are raised together
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task): key for key, task in tasks.items()}
        for done, future in enumerate(as_completed(futures), start=1):
            key = futures[future]
            try:
                results[key] = future.result()
            except error_type as error:
                failures.append(str(error))
            report(done, key)
    if failures:
        raise error_type("; ".join(failures))
    return results
