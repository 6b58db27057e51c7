import os
import subprocess


class SpiceError(RuntimeError):
    pass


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
