"""Paths as generated files name their sources."""

from pathlib import Path


def source_name(path):
    """The path relative to the working folder where it lies below it, so headers stay the same on every machine."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(Path.cwd()):
        return path.relative_to(Path.cwd()).as_posix()
    return path.as_posix()
