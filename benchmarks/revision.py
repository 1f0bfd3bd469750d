import subprocess


def head_revision() -> str:
    # refuse to write a result without its revision, because the documents name each figure's run by it
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise SystemExit(f"git rev-parse HEAD failed: {found.stderr.strip()}")
    return found.stdout.strip()
