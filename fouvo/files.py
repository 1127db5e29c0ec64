# -----------------------------------------------------------------------------
# files.py   Output files, checked inputs, run identity and folder locks
# -----------------------------------------------------------------------------

import contextlib
import fcntl
import hashlib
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


# -----------------------------------------------------------------------------
# Run identity
# -----------------------------------------------------------------------------

TANK_FIGURES      = ("shape", "d_um", "w_um", "s_um", "n")
EFFECTIVE_FIGURES = ("l_diff_nh", "rp_diff_ohm", "q_diff")
RUN_KEYS          = ("id", "inputs", "tank")


def digest(paths):
    """SHA-256 of one file's bytes, or of the names and digests of several files."""
    if isinstance(paths, (str, os.PathLike)):
        try:
            return hashlib.sha256(Path(paths).read_bytes()).hexdigest()
        except OSError as error:
            raise FouvoError(f"{paths} cannot be read ({error.strerror or error})") from None
    text = "".join(f"{Path(path).name} {digest(path)}\n" for path in paths)
    return hashlib.sha256(text.encode()).hexdigest()


def run_identity(tank, **inputs):
    """Identity of a run: the digest of each input file, an id made of those
    digests alone, and the key figures of the tank.

    Paths stay out of the id, so the same inputs in another folder give the
    same id.
    """
    hashes = {"tank": digest(tank), **{name: digest(paths) for name, paths in inputs.items()}}
    text = "".join(f"{name} {hashes[name]}\n" for name in sorted(hashes))
    found = read_json(tank, "'fouvo tank'")
    effective = found.get("effective") if isinstance(found.get("effective"), dict) else {}
    figures = {key: found.get(key) for key in TANK_FIGURES}
    figures.update({key: effective.get(key) for key in EFFECTIVE_FIGURES})
    return {"id": hashlib.sha256(text.encode()).hexdigest()[:16], "inputs": hashes,
            "tank": {"path": str(tank), **figures}}


# -----------------------------------------------------------------------------
# Folder locks
# -----------------------------------------------------------------------------

LOCK_NAME  = ".fouvo.lock"
LOCK_TRIES = 3


def _made(path):
    """The folders of path, leaf first, that do not exist yet."""
    return [part for part in (path, *path.parents) if not part.exists()]


@contextlib.contextmanager
def lock(path, what, holder):
    """Hold the folder for the length of the block, or refuse at once if
    another run holds it.

    The lock is the kernel's flock on path/.fouvo.lock, so a run that dies
    lets go of it and leaves no stale lock. The file names its holder for the
    refusal. A folder that this run made and left empty is removed again
    before the lock is let go, so a run refused on its inputs leaves nothing.
    """
    path = Path(path)
    made = _made(path)
    for _ in range(LOCK_TRIES):
        folder(path, what)
        name = path / LOCK_NAME
        try:
            handle = os.open(name, os.O_RDWR | os.O_CREAT, 0o666)
        except FileNotFoundError:
            continue
        except OSError as error:
            raise FouvoError(f"{what} {path} cannot be locked ({error.strerror})") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            shown = os.read(handle, 200).decode(errors="replace").strip().splitlines()
            os.close(handle)
            who = f" ({shown[0]})" if shown else ""
            raise FouvoError(f"another run{who} holds {what} {path}; wait for it to end or give another "
                             f"folder") from None
        except OSError as error:
            os.close(handle)
            raise FouvoError(f"{what} {path} cannot be locked ({error.strerror})") from None

        # a run that removed its empty folder as this one opened the file leaves the lock on a lost file
        try:
            same = os.path.samestat(os.fstat(handle), os.stat(name))
        except FileNotFoundError:
            same = False
        if same:
            break
        os.close(handle)
    else:
        raise FouvoError(f"{what} {path} cannot be locked; it was removed {LOCK_TRIES} times while it was taken")
    try:
        os.ftruncate(handle, 0)
        os.write(handle, f"{holder}, pid {os.getpid()}\n".encode())
        yield path
    finally:
        try:
            if made and [entry.name for entry in path.iterdir()] == [LOCK_NAME]:
                name.unlink()
                for part in made:
                    part.rmdir()
        except OSError:
            pass
        os.close(handle)
