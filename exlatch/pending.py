"""Rows of signoff/pending."""

from __future__ import annotations

from pathlib import Path


class PendingError(ValueError):
    """A pending list that cannot be read."""


def listed_keys(path: Path, prefix: str) -> set[str]:
    """Keys of the rows whose key starts with a prefix."""
    if not path.is_file():
        raise PendingError(f"no pending list {path}")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            if len(words) < 2:
                raise PendingError(f"{path}: {words[0]} gives no reason")
            keys.add(words[0])
    return keys
