class SizesError(ValueError):
    pass


MOSFET_KEYS = ("device", "w_um", "l_um", "fingers")


def mosfet_sizes(owner, sizes, keys=MOSFET_KEYS):
    """One device group of a sizing: device name, finger width and L in um, fingers per device."""
    if not isinstance(sizes, dict):
        raise SizesError(f"{owner}: sizes must be a table, got {sizes!r}")
    missing = [key for key in keys if key not in sizes]
    if missing:
        raise SizesError(f"{owner}: sizes lack {', '.join(missing)}")
    for key in keys:
        value = sizes[key]
        if key == "device":
            if not isinstance(value, str) or not value:
                raise SizesError(f"{owner}: device must be a name, got {value!r}")
        elif key == "fingers":
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizesError(f"{owner}: fingers must be a whole number of at least 1, got {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizesError(f"{owner}: {key} must be a positive number, got {value!r}")
    return sizes


def group(owner, sizes, name):
    if not isinstance(sizes, dict) or name not in sizes:
        raise SizesError(f"{owner}: sizes lack the group {name}")
    return mosfet_sizes(f"{owner} {name}", sizes[name])
