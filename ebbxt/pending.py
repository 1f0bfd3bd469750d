import re
from fnmatch import fnmatchcase
from pathlib import Path

PENDING = "signoff/pending"
# fnmatch bracket class or character; the quantifiers do not give back, as fnmatch does not, so that a "[" which
# opens no class is a token of its own
TOKEN = re.compile(r"\[!?+\]?+[^\]]*+\]|.", re.S)


class PendingError(Exception):
    pass


def rows(root=".") -> dict[str, str]:
    path = Path(root) / PENDING
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    data = path.read_bytes()
    try:
        lines = data.decode("utf-8").split("\n")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise PendingError(f"{path}:{line}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    entries = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has no reason")
        if parts[0] in entries:
            raise PendingError(f"{path}:{number}: row {parts[0]!r} is listed twice")
        if "[" in TOKEN.findall(parts[0]):
            raise PendingError(f"{path}:{number}: row {parts[0]!r} has a '[' that closes no character class")
        entries[parts[0]] = parts[1]
    return entries


def naming(key: str, entries: dict[str, str]) -> list[str]:
    return [pattern for pattern in entries if fnmatchcase(key, pattern)]


def names(key: str, entries: dict[str, str]) -> bool:
    return bool(naming(key, entries))


def begins(pattern: str, prefix: str) -> bool:
    # try every leading run of the pattern's tokens against the prefix, because fnmatch's * also matches "/" and the
    # corner part of a pattern alone does not show the corners it reaches
    tokens = TOKEN.findall(pattern)
    return any(fnmatchcase(prefix, "".join(tokens[:end])) for end in range(len(tokens) + 1))


def route_set_part(pattern: str) -> str:
    tokens = TOKEN.findall(pattern)
    return "".join(tokens[:tokens.index("/")] if "/" in tokens else tokens)


def reaches(pattern: str, route_set: str, corner: str) -> bool:
    return fnmatchcase(f"{route_set}/{corner}", pattern) or begins(pattern, f"{route_set}/{corner}/")


def stale(entries: dict[str, str], kind: str, route_set: str, corners: list[str], checked: list[str], missed: list[str]) -> list[str]:
    found = []
    for row in entries:
        # rows of this kind and route set
        if not row.startswith(f"{kind}:"):
            continue
        pattern = row[len(kind) + 1:]
        if not fnmatchcase(route_set, route_set_part(pattern)):
            continue

        # leave alone a row that reaches a corner the run did not check, because its miss may lie there
        if any(reaches(pattern, route_set, corner) for corner in corners if corner not in checked):
            continue
        if not any(fnmatchcase(key, row) for key in missed):
            found.append(row)
    return found
