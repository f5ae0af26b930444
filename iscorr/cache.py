import hashlib
import os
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


def load(name, root=Path(".")):
    """The cached vectors, or None when there is no entry or it cannot be read (it is then simulated again)."""
    path = entry(name, root)
    if not path.is_file():
        return None
    try:
        with np.load(path, allow_pickle=False) as data:
            return {vector: data[vector].copy() for vector in data.files}
    except Exception:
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
