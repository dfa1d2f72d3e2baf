import os
import stat
import tempfile
from pathlib import Path


def utf8_text(path, error):
    """A file's text, or error (an exception class) naming the file and the first byte that is not UTF-8."""
    path = Path(path)
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as problem:
        line = data.count(b"\n", 0, problem.start) + 1
        raise error(f"{path} line {line}, byte offset {problem.start}: 0x{data[problem.start]:02x} is not UTF-8 "
                    f"({problem.reason})") from None


def replace(path, data):
    """Text or bytes written to a temporary file beside path and renamed over it.

    A crash part way leaves the old file whole, with at most a hidden .tmp file beside it."""
    path = Path(path)
    mode = stat.S_IMODE(path.stat().st_mode) if path.is_file() else 0o644
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data if isinstance(data, bytes) else data.encode("utf-8"))
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path
