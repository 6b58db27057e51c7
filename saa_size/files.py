import os
import tempfile
from pathlib import Path


def replace(path, write):
    # write under a temporary name first, so that a failed run leaves no half-written file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        write(temporary)
        # mkstemp makes the file private, and a view is read by other tools and users
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def write_text(path, text):
    replace(path, lambda temporary: Path(temporary).write_text(text))
