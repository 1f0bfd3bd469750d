import json
from contextlib import contextmanager
from pathlib import Path


def read_json(path: Path, what: str, error: type[Exception], writer: str | None = None) -> dict:
    if not path.is_file():
        raise error(f"no {what} {path}" + (f"; run ebbxt {writer} first" if writer else ""))
    try:
        content = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: the {what} is not JSON ({problem})") from None
    if not isinstance(content, dict):
        raise error(f"{path}: the {what} is not a JSON object")
    return content


@contextmanager
def replacing(paths):
    # remove a step's old outputs before it starts and all it wrote when it fails, so that every output on
    # disk comes from a run of its step that finished
    paths = list(paths)
    for path in paths:
        path.unlink(missing_ok=True)
    try:
        yield
    except BaseException:
        for path in paths:
            path.unlink(missing_ok=True)
        raise
