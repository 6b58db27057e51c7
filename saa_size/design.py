import json
from pathlib import Path

from .files import write_text
from .kits import Kit

FORMAT = "saa-size sizing 1"


class DesignError(ValueError):
    pass


def default_path(kit):
    return Path("build") / kit.value / "chopamp" / "sizing.json"


def read_sizing(path, kit):
    """The sizing that saa-size chopamp wrote: kit, generator, cell sizes and predicted figures."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no sizing at {path}, write it with saa-size chopamp spec/chopamp.toml --kit {kit.value}")
    try:
        sizing = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DesignError(f"{path}: not a readable sizing ({error})") from None
    if not isinstance(sizing, dict):
        raise DesignError(f"{path}: not a sizing table")
    for key in ("format", "kit", "generator", "cells"):
        if key not in sizing:
            raise DesignError(f"{path}: the sizing lacks {key}")
    if sizing["format"] != FORMAT:
        raise DesignError(f"{path}: format {sizing['format']!r} is not {FORMAT!r}")
    if sizing["kit"] != kit.value:
        raise DesignError(f"{path}: sizes {sizing['kit']}, where {kit.value} was asked for")
    if not isinstance(sizing["cells"], dict):
        raise DesignError(f"{path}: cells must be a table")
    return sizing


def write_sizing(path, kit, generator, cells, **sections):
    if not isinstance(kit, Kit):
        raise DesignError(f"kit must be a Kit, got {kit!r}")
    sizing = {"format": FORMAT, "kit": kit.value, "generator": generator, "cells": cells, **sections}
    write_text(path, json.dumps(sizing, indent=2, sort_keys=False) + "\n")
    return sizing
