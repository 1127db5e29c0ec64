# -----------------------------------------------------------------------------
# files.py   Atomic output files and checked JSON inputs
# -----------------------------------------------------------------------------

import contextlib
import json
import math
import os
import tempfile
import tomllib
from pathlib import Path

from fouvo import FouvoError

# mkstemp makes its files private, so the renamed file gets the usual mode back
_UMASK = os.umask(0)
os.umask(_UMASK)

# -----------------------------------------------------------------------------
# Folders
# -----------------------------------------------------------------------------


def folder(path, what="output folder"):
    """Create the folder if need be and make sure that files can be placed in it."""
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise FouvoError(f"{what} {path} is a file, not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise FouvoError(f"{what} {path} cannot be made ({error.strerror})") from None
    if not os.access(path, os.W_OK | os.X_OK):
        raise FouvoError(f"{what} {path} is not writable")
    return path


def target(path, what="output file"):
    """An output path whose folder exists and which is not itself a folder."""
    path = Path(path)
    if path.is_dir():
        raise FouvoError(f"{what} {path} is a folder, not a file")
    folder(path.parent, f"folder of {what} {path}")
    return path


# -----------------------------------------------------------------------------
# Atomic writes
# -----------------------------------------------------------------------------


@contextlib.contextmanager
def replacing(path, what="output file"):
    """A temporary path beside path, renamed onto it when the block ends cleanly.

    The temporary name keeps the suffix, because KLayout and Matplotlib pick
    the file format from it. An interrupt leaves the old file in place.
    """
    path = target(path, what)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    temporary = Path(temporary)
    os.chmod(temporary, 0o666 & ~_UMASK)
    try:
        yield temporary
        os.replace(temporary, path)
    except OSError as error:
        raise FouvoError(f"cannot write {path} ({error.strerror or error})") from None
    finally:
        temporary.unlink(missing_ok=True)


def write_text(path, text, what="output file"):
    with replacing(path, what) as temporary:
        with open(temporary, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
    return Path(path)


def _not_finite(value, where=""):
    """Key path of the first NaN or infinite number in value, None if there is none."""
    if isinstance(value, float) and not math.isfinite(value):
        return where or "the value"
    if isinstance(value, dict):
        items = value.items()
    elif isinstance(value, (list, tuple)):
        items = enumerate(value)
    else:
        return None
    for key, item in items:
        found = _not_finite(item, f"{where}.{key}" if where else str(key))
        if found:
            return found
    return None


def json_text(value, where, indent=2):
    """JSON text of value; NaN and Infinity are refused, as JSON has neither."""
    found = _not_finite(value)
    if found:
        raise FouvoError(f"{where}: {found} is not a finite number, so it cannot be written as JSON")
    return json.dumps(value, indent=indent, allow_nan=False) + "\n"


def write_json(path, value, indent=2, what="output file"):
    return write_text(path, json_text(value, path, indent), what)


# -----------------------------------------------------------------------------
# JSON inputs
# -----------------------------------------------------------------------------


def _constant(name):
    raise ValueError(f"{name} is not a JSON number")


def read_json(path, writer):
    """JSON object of a file that writer ('fouvo search' and the like) makes."""
    path = Path(path)
    if path.is_dir():
        raise FouvoError(f"{path} is a folder, not the file that {writer} writes")
    if not path.is_file():
        raise FouvoError(f"{path} is missing; run {writer} first")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FouvoError(f"{path} is empty; delete it and run {writer} again")
    try:
        value = json.loads(text, parse_constant=_constant)
    except json.JSONDecodeError as error:
        raise FouvoError(f"{path}:{error.lineno}: not JSON ({error.msg}); delete it and run {writer} again") \
            from None
    except ValueError as error:
        raise FouvoError(f"{path}: not JSON ({error})") from None
    if not isinstance(value, dict):
        raise FouvoError(f"{path} holds a JSON {type(value).__name__}, not the object that {writer} writes")
    return value


def record(value, path, texts=(), numbers=(), inside=None):
    """value[inside] (or value), checked to hold the texts and positive numbers named."""
    if inside is not None:
        if not isinstance(value.get(inside), dict):
            raise FouvoError(f"{path}: key {inside} is missing or not an object")
        value, where = value[inside], f"{inside}."
    else:
        where = ""
    for key in texts:
        if key not in value:
            raise FouvoError(f"{path}: key {where}{key} is missing")
        if not isinstance(value[key], str):
            raise FouvoError(f"{path}: key {where}{key} is {value[key]!r}, not a name")
    for key in numbers:
        number = value.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number) \
                or number <= 0:
            shown = "missing" if key not in value else f"{number!r}, not a positive number"
            raise FouvoError(f"{path}: key {where}{key} is {shown}")
    return value


def read_toml(path, what):
    """A TOML file as a dict; a missing or unreadable file fails with one line."""
    path = Path(path)
    if not path.is_file():
        raise FouvoError(f"{what} {path} is missing")
    try:
        text = path.read_text()
    except OSError as error:
        raise FouvoError(f"{what} {path} cannot be read: {error}") from None
    try:
        return tomllib.loads(text)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise FouvoError(f"{what} {path} is not TOML: {error}") from None
