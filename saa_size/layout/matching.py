from .primitives import LayoutError

DUMMY = "D"


def common_centroid_rows(fingers_a, fingers_b, rows=2):
    """Finger order of two matched devices over `rows` rows.

    Each row is (ABBA) repeated, the next row its complement (BAAB), and every row ends in a dummy
    finger at each side. Unequal finger counts cannot share one centroid and are refused.
    """
    for name, count in (("A", fingers_a), ("B", fingers_b), ("rows", rows)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"finger count of {name} must be a whole number of at least 1, got {count!r}")
    if fingers_a != fingers_b:
        raise LayoutError(f"common-centroid devices need equal finger counts, got A={fingers_a} and B={fingers_b}")
    if rows % 2:
        raise LayoutError(f"rows are placed in mirrored pairs, so their count must be even, got {rows}")
    per_row = 2 * fingers_a // rows
    if 2 * fingers_a % rows or per_row % 4:
        raise LayoutError(
            f"{fingers_a} fingers per device over {rows} rows do not fill whole ABBA groups of two fingers each"
        )
    order = []
    for index in range(rows):
        unit = ["A", "B", "B", "A"] if index % 2 == 0 else ["B", "A", "A", "B"]
        order.append([DUMMY] + unit * (per_row // 4) + [DUMMY])
    return order


def diffusion_nets(order, drains, source):
    """Net of each diffusion region of a row, drains and shared sources alternating.

    A dummy's outer diffusion is tied to the drain beside it, so the dummy is a shorted device.
    """
    if len(order) < 3 or order[0] != DUMMY or order[-1] != DUMMY:
        raise LayoutError(f"a matched row must start and end with a dummy, got {order}")
    active = order[1:-1]
    nets = [None] * (len(order) + 1)
    for index, device in enumerate(active):
        if device not in drains:
            raise LayoutError(f"finger {device!r} names no device, known are {sorted(drains)}")
        left, right = index + 1, index + 2
        drain_side, source_side = (left, right) if index % 2 == 0 else (right, left)
        for position, net in ((drain_side, drains[device]), (source_side, source)):
            if nets[position] not in (None, net):
                raise LayoutError(f"diffusion {position} of row {order} would join {nets[position]} and {net}")
            nets[position] = net
    nets[0] = nets[1]
    nets[-1] = nets[-2]
    return nets
