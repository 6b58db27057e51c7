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
