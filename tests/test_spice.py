import pytest

from saa_size import spice
from saa_size.kits import Kit


def test_every_run_folder_holds_one_thread_and_the_kit_init(tmp_path):
    for kit in Kit:
        folder = tmp_path / kit.value
        folder.mkdir()
        spice.prepare(kit, folder)
        text = (folder / ".spiceinit").read_text()
        assert text.rstrip().endswith("set num_threads=1")
        assert ("psp103" in text) == (kit is Kit.SG13G2)
        assert spice.environment(kit)["PDK"] == kit.value


def test_parallel_runs_finish_every_task_and_raise_all_failures():
    ran, reported = [], []

    def task(name, fails):
        def run():
            ran.append(name)
            if fails:
                raise ValueError(f"{name} failed")
            return name.upper()
        return run

    tasks = {"a": task("a", True), "b": task("b", False), "c": task("c", True)}
    with pytest.raises(ValueError) as failure:
        spice.run_parallel(tasks, 2, ValueError, lambda done, key: reported.append(done))
    assert sorted(ran) == ["a", "b", "c"] and sorted(reported) == [1, 2, 3]
    assert "a failed" in str(failure.value) and "c failed" in str(failure.value)
    assert spice.run_parallel({"b": task("b", False)}, 1, ValueError, lambda done, key: None) == {"b": "B"}
