"""Copying built views into the folders that are committed."""

import shutil
from pathlib import Path


def copy_built(built, folder):
    """Copy each built file into folder; returns the copies."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copied = []
    for path in built:
        shutil.copyfile(path, folder / path.name)
        copied.append(folder / path.name)
    return copied
