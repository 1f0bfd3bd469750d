from fnmatch import fnmatchcase
from pathlib import Path

PENDING = "signoff/pending"


class PendingError(Exception):
    pass


def rows(root=".") -> dict[str, str]:
    path = Path(root) / PENDING
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        if parts[0] in entries:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} is listed twice")
        entries[parts[0]] = parts[1]
    return entries


def names(key: str, entries: dict[str, str]) -> bool:
    return any(fnmatchcase(key, pattern) for pattern in entries)
