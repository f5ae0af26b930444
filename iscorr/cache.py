import hashlib
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

FOLDER = Path("build") / "cache"


def key(parts):
    digest = hashlib.sha256()
    for part in parts:
        data = part if isinstance(part, bytes) else str(part).encode()
        digest.update(len(data).to_bytes(8, "little") + data)
    return digest.hexdigest()


def entry(name, root=Path(".")):
    return Path(root) / FOLDER / name[:2] / f"{name}.npz"


def load(name, root=Path("."), wanted=()):
    """The cached vectors, or None when the point must be simulated again."""
    path = entry(name, root)
    if not path.is_file():
        return None
    try:
        with np.load(path, allow_pickle=False) as data:
            found = {vector: data[vector].copy() for vector in data.files}
    except Exception:
        return unusable(path, "cannot be read")
    missing = [vector for vector in wanted if vector not in found]
    if missing:
        return unusable(path, f"lacks vector {missing[0]}")
    if len({found[vector].shape for vector in wanted}) > 1:
        return unusable(path, f"holds vectors {', '.join(wanted)} of different lengths")
    return found


def unusable(path, reason):
    # name the entry, so that a damaged cache shows in the log and not in a later error that names no entry
    print(f"iscorr: cache entry {path} {reason}; simulated again", file=sys.stderr)
    return None


def store(name, vectors, root=Path(".")):
    path = entry(name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, **vectors)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
