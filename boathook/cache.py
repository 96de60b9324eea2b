# ============================================================================================
# cache.py: block bench snapshots kept by their inputs
# ============================================================================================

from __future__ import annotations

import fcntl
import hashlib
import json
import os
import pathlib
from typing import Callable

ROOT = pathlib.Path(__file__).resolve().parent.parent
CACHE_DIR = ROOT / "build" / "cache" / "blocks"
SOURCES = ("boathook/*.py", "channel/*.sp", "spice/*.sp")


class CacheError(Exception):
    """A kept snapshot that cannot be read."""


def spice_lines(text: str) -> list[str]:
    """A netlist's lines without comments, blank lines or outer spaces."""
    out = []
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("*"):
            out.append(line)
    return out


def key(header: pathlib.Path, netlist: pathlib.Path, vdd: float, corner: str, temp: float,
        root: pathlib.Path = ROOT) -> str:
    """The hash of everything a block bench snapshot depends on."""
    h = hashlib.sha256()

    def part(label: str, text: str) -> None:
        h.update(f"{label}\0{len(text)}\0".encode())
        h.update(text.encode())

    part("header", "\n".join(spice_lines(pathlib.Path(header).read_text())))
    part("netlist", "\n".join(spice_lines(pathlib.Path(netlist).read_text())))
    part("point", f"{corner} {float(vdd)!r} {float(temp)!r}")
    sources = sorted(p for pattern in SOURCES for p in root.glob(pattern))
    if not sources:
        raise CacheError(f"no sources under {root}")
    for p in sources:
        part(str(p.relative_to(root)), p.read_text())
    return h.hexdigest()


def kept(name: str, make: Callable[[], dict], folder: pathlib.Path = CACHE_DIR) -> tuple[dict, bool]:
    """The snapshot kept under NAME, made by MAKE once.

    Runs that ask for the same NAME at once wait on a lock while the first one makes it. A run
    that fails keeps nothing, so the next one makes the snapshot itself.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    with open(folder / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            try:
                data = json.loads(path.read_text())
            except (OSError, json.JSONDecodeError) as e:
                raise CacheError(f"{path}: not readable as JSON: {e}") from e
            if not isinstance(data, dict) or data.get("key") != name or \
                    not isinstance(data.get("snapshot"), dict):
                raise CacheError(f"{path}: not a kept snapshot for {name}")
            return data, True
        # read back from its text, so that a made and a kept snapshot are the same objects
        text = json.dumps({"key": name, **make()}) + "\n"
        tmp = path.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
        return json.loads(text), False
