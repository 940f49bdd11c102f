import os
import tempfile
from pathlib import Path


def replace_atomically(path, write):
    """Let write(temporary) fill a file beside path, then rename it over path.

    A reader never sees half a file, and a failed write leaves no temporary file
    and the old file in place.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_text(path, text):
    def write(temporary):
        with open(temporary, "w", newline="\n") as handle:
            handle.write(text)
    return replace_atomically(path, write)
