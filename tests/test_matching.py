import pytest

from saa_size.layout.matching import common_centroid_rows, diffusion_nets
from saa_size.layout.primitives import LayoutError


def test_two_rows_of_abba_mirrored_with_dummies():
    assert common_centroid_rows(4, 4) == [list("DABBAD"), list("DBAABD")]


def test_longer_rows_repeat_the_group():
    rows = common_centroid_rows(8, 8)
    assert rows == [list("DABBAABBAD"), list("DBAABBAABD")]
    for device in "AB":
        places = [(r, i) for r, row in enumerate(rows) for i, f in enumerate(row) if f == device]
        assert sum(r for r, _ in places) / len(places) == pytest.approx(0.5)
        assert sum(i for _, i in places) / len(places) == pytest.approx(4.5)


@pytest.mark.parametrize("a, b", [(4, 8), (8, 4), (3, 4), (4, 3)])
def test_unequal_finger_counts_fail_in_either_order(a, b):
    with pytest.raises(LayoutError, match=f"equal finger counts, got A={a} and B={b}"):
        common_centroid_rows(a, b)


@pytest.mark.parametrize(
    "a, b, rows, message",
    [
        (2, 2, 2, "whole ABBA groups"),
        (6, 6, 2, "whole ABBA groups"),
        (4, 4, 3, "must be even"),
        (0, 0, 2, "at least 1"),
        ("4", "4", 2, "whole number"),
        (True, True, 2, "whole number"),
    ],
)
def test_garbled_counts_fail(a, b, rows, message):
    with pytest.raises(LayoutError, match=message):
        common_centroid_rows(a, b, rows)


def test_drains_at_row_ends_and_dummies_shorted():
    nets = diffusion_nets(list("DABBAD"), {"A": "dp", "B": "dn"}, "tail")
    assert nets == ["dp", "dp", "tail", "dn", "tail", "dp", "dp"]
    nets = diffusion_nets(list("DBAABD"), {"A": "dp", "B": "dn"}, "tail")
    assert nets == ["dn", "dn", "tail", "dp", "tail", "dn", "dn"]


def test_row_that_would_join_two_nets_fails():
    with pytest.raises(LayoutError, match="would join"):
        diffusion_nets(list("DABAD"), {"A": "dp", "B": "dn"}, "tail")
    with pytest.raises(LayoutError, match="start and end with a dummy"):
        diffusion_nets(list("ABBA"), {"A": "dp", "B": "dn"}, "tail")
    with pytest.raises(LayoutError, match="names no device"):
        diffusion_nets(list("DACCAD"), {"A": "dp", "B": "dn"}, "tail")
