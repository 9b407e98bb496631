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


def judged(bench: str, items: list[tuple[str, bool, str]], listed: set[str],
           held_but_listed: str) -> tuple[list[str], int]:
    """Lines and failures of a bench's items (key, whether it holds, text) against the listed keys.

    An item that fails is a miss when it is listed. A listed item that holds fails, and so does a
    listed key that no item measured."""
    lines, failed = [], 0
    for key, holds, text in items:
        if not holds and key in listed:
            lines.append(f"{bench}: miss {text} (listed in signoff/pending)")
        elif not holds:
            lines.append(f"{bench}: FAIL {text}")
            failed += 1
        elif key in listed:
            lines.append(f"{bench}: FAIL {text}{held_but_listed}")
            failed += 1
        else:
            lines.append(f"{bench}: pass {text}")
    for key in sorted(listed - {key for key, _, _ in items}):
        lines.append(f"{bench}: FAIL {key} is listed in signoff/pending but was not measured")
        failed += 1
    return lines, failed
