import ctypes.util
import hashlib
import mmap
import os
import re
import shutil
import subprocess
import threading
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

import numpy as np

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"nominal": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}  # parameter and legacy names
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|could not find a valid modelname|is not a valid .* line", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """A simulation that failed or printed something that could not be read."""


def library_path(kit):
    if kit not in KITS:
        raise SpiceError(f"unknown kit {kit!r}; this tool knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root, KITS[kit])
    if not path.is_file():
        raise SpiceError(f"the {kit} model library is missing at {path}")
    return path


def model_library(kit, process, cap=None):
    """The kit's models at a process corner; with cap, the passives at that capacitor corner too.

    The kit's .lib sections hold the passives at their typical corner only, so a capacitor corner is
    written out file by file as that section does, with the resistors at the same corner."""
    path = library_path(kit)
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}; one of {', '.join(PROCESSES)}")
    if cap is None:
        return f".lib {path} {process}"
    if cap not in PASSIVES:
        raise SpiceError(f"unknown capacitor corner {cap!r}; one of {', '.join(PASSIVES)}")
    parameters, legacy = PASSIVES[cap]
    root = path.parent
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{legacy}__cap_{legacy}.spice", f"rescap/res_{legacy}__cap_{legacy}__lin.spice"]
    for name in files:
        if not (root / name).is_file():
            raise SpiceError(f"the {kit} models lack {root / name}")
        lines.append(f".include {root / name}")
    return "\n".join(lines)


def start_lines():
    """The start-up lines: those signoff prepared, when it runs us, with one thread always."""
    lines = []
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and Path(given, ".spiceinit").is_file():
        lines = [line for line in Path(given, ".spiceinit").read_text().splitlines() if "num_threads" not in line]
    return lines + [line for line in SPICEINIT if line not in lines]


# DECK CACHE

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\"?([^\"\s]+)\"?", re.I | re.M)
_cache = None


class DeckCache:
    """Decks already run in this cache's lifetime, keyed by their text, start lines and the contents of
    the project's files that they include, with what each printed and wrote."""

    def __init__(self):
        self.runs = {}
        self.hits = 0
        self.lock = threading.Lock()

    def key(self, deck, folder, name, lines):
        digest = hashlib.sha256("\0".join([name, "\n".join(lines), deck]).encode())
        _include_digests(deck, Path(folder), digest, set())
        return digest.hexdigest()


def _include_digests(text, folder, digest, seen):
    """Adds every included file of the project, and what it includes, to the digest; the kit's models are
    named by their path alone, because they do not change while the tool runs."""
    kit = os.environ.get("PDK_ROOT")
    for name in INCLUDE.findall(text):
        path = Path(name) if Path(name).is_absolute() else folder / name
        resolved = str(path.resolve())
        if resolved in seen or (kit and resolved.startswith(str(Path(kit).resolve()))):
            continue
        seen.add(resolved)
        # The name as the deck writes it, so that the same deck in another run folder is the same key
        if not path.is_file():
            digest.update(f"\0missing {name}".encode())
            continue
        content = path.read_bytes()
        digest.update(f"\0{name}\0".encode() + content)
        _include_digests(content.decode(errors="replace"), path.parent, digest, seen)


@contextmanager
def cached():
    """Inside this, a deck run again with the same text, start lines and included files is not simulated
    again: its printed text is returned and the files it wrote are written into the new folder."""
    global _cache
    previous, _cache = _cache, DeckCache()
    try:
        yield _cache
    finally:
        _cache = previous


def _listing(folder):
    return {path.name: path.stat().st_mtime_ns for path in folder.iterdir() if path.is_file()}


@lru_cache(maxsize=None)
def fast_allocator():
    """jemalloc, where this machine has it, else None."""
    return ctypes.util.find_library("jemalloc")


def run(deck, folder, name="deck", rawfile=None, allocator=None):
    """Write the deck into its own folder, run ngspice in batch mode and return what it printed.

    With a rawfile, ngspice writes every saved vector to it point by point as the analysis runs.
    An allocator is a shared library that ngspice is started with in place of the C library's malloc."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = start_lines()
    cache = _cache
    key = cache.key(deck, folder, f"{name} {rawfile}", lines) if cache else None
    if cache:
        with cache.lock:
            hit = cache.runs.get(key)
        if hit:
            text, written = hit
            for file_name, content in written.items():
                (folder / file_name).write_bytes(content)
            with cache.lock:
                cache.hits += 1
            return text
    before = _listing(folder)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{path}: ngspice is not installed")
    command = ["ngspice", "-b"]
    if rawfile is not None:
        # A rawfile left by an earlier run must not pass for this one's
        (folder / rawfile).unlink(missing_ok=True)
        command += ["-r", str(rawfile)]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    if allocator:
        environment["LD_PRELOAD"] = " ".join(filter(None, [allocator, os.environ.get("LD_PRELOAD")]))
    done = subprocess.run(command + [path.name], cwd=folder, capture_output=True, text=True, env=environment)
    text = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"{path}: ngspice failed ({reason})")
    if cache:
        after = _listing(folder)
        written = {file_name: (folder / file_name).read_bytes() for file_name, stamp in after.items()
                   if before.get(file_name) != stamp}
        with cache.lock:
            cache.runs[key] = (text, written)
    return text


def values(text, names, deck="deck"):
    """The figures printed as 'name = number'; a missing or unreadable one is an error that names the deck."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{deck}: cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{deck}: printed no value for {', '.join(missing)}")
    return found


def signoff_folder():
    """The run folder that signoff gives a bench or post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SpiceError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def table(path, columns):
    """A wrdata file as an array with the given number of columns; any unreadable line is an error."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: the simulation wrote no data")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SpiceError(f"{path}:{number}: cannot read {line.strip()[:60]!r}") from None
        if len(row) != columns or not np.all(np.isfinite(row)):
            raise SpiceError(f"{path}:{number}: expected {columns} finite numbers, found {line.strip()[:60]!r}")
        rows.append(row)
    if not rows:
        raise SpiceError(f"{path}: the simulation wrote no data")
    return np.array(rows)


def read_raw(path):
    """Vector names and a points-by-vectors array from a binary ngspice rawfile of one real analysis."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: the simulation wrote no rawfile")
    # Mapped, not read, because a table deck's rawfile holds several hundred megabytes
    with path.open("rb") as file:
        data = mmap.mmap(file.fileno(), 0, access=mmap.ACCESS_READ) if path.stat().st_size else b""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary rawfile")
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1] for row in lines[number + 1:] if len(row.split()) >= 3]
            break
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the rawfile header gives no vector or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise SpiceError(f"{path}: complex data; only real analyses are read")
    if len(names) != count:
        raise SpiceError(f"{path}: the header names {len(names)} vectors, not {count}")
    start = marker + len(b"Binary:\n")
    numbers, rest = divmod(len(data) - start, 8)
    if rest:
        raise SpiceError(f"{path}: the binary part ends inside a number")
    if numbers != count * points:
        raise SpiceError(f"{path}: {numbers} numbers where {count} vectors of {points} points were expected")
    body = np.frombuffer(data, dtype="<f8", offset=start)
    names = [re.sub(r"^[iv]\((.*)\)$", r"\1", name) for name in names]
    return names, body.reshape(points, count)
