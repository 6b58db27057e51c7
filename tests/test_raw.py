import numpy as np
import pytest

from saa_size.raw import RawError, read_raw


def raw_bytes(names, rows, flags="real", count=None, points=None):
    header = [
        "Title: * a test deck",
        "Plotname: DC transfer characteristic",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_vectors_keep_their_saved_names(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "i(@m.xa.mnfet[id])", "v(@m.xa.mnfet[vth])", "v(d)"], [[0, 1e-6, 0.5, 0.9], [0.1, 2e-6, 0.5, 0.9]]))
    vectors = read_raw(path)
    assert sorted(vectors) == ["@m.xa.mnfet[id]", "@m.xa.mnfet[vth]", "v(d)", "v(v-sweep)"]
    assert list(vectors["@m.xa.mnfet[id]"]) == [1e-6, 2e-6]
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.1]


@pytest.mark.parametrize("content, message", [
    (lambda: b"Title: ascii\nValues:\n", "no 'Binary:' line"),
    (lambda: raw_bytes(["a", "b"], [[1, 2], [3, 4]])[:-8], "bytes of data where 2 points of 2 variables take 32"),
    (lambda: raw_bytes(["a", "b"], [[1, 2]], count=3), "names 2 variables but counts 3"),
    (lambda: raw_bytes(["a", "b"], [[1, 2]], flags="complex"), "only real data"),
    (lambda: raw_bytes(["a", "a"], [[1, 2]]), "names repeat"),
    (lambda: raw_bytes(["a"], [[1]]).replace(b"No. Points: 1", b"No. Points: one"), "lacks the variable or point count"),
    (lambda: raw_bytes(["a"], [[1]]).replace(b"\t0\ta", b"\tx\ta"), "cannot parse the variable line"),
])
def test_garbled_raw_files_fail(tmp_path, content, message):
    path = tmp_path / "garbled.raw"
    path.write_bytes(content())
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read the raw file"):
        read_raw(tmp_path / "absent.raw")
