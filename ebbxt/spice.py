import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from string import Template

from ebbxt import kit, raw
from ebbxt.kit import Corner

FAILURE_MARKS = ("timestep too small", "aborted", "interrupted")
LOG_TAIL_LINES = 12

# transient run constants
SETTLE_SHARE = 0.005
PROBE_GAP_NS = 2.0
PROBE_DOUBLINGS = 5
# let a probe at the study corner double further, because its edges take hundreds of nanoseconds
STUDY_PROBE_DOUBLINGS = 10
GAP_FACTOR = 1.5
GAP_MARGIN_NS = 0.05
# each shorter window of a deck's loads is the next longer one over this ratio
BAND_RATIO = 2**0.5
RAMP_STEPS = 40
SETTLE_STEPS = 400
# limit the step count with "stop after", because ngspice 45 ignores itl5
STEP_LIMIT_FACTOR = 10
STEP_LIMIT_MARGIN = 5000


class SpiceError(Exception):
    pass


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    stop_time: float | None


def template(name: str) -> Template:
    path = resources.files("ebbxt.decks") / name
    if not path.is_file():
        raise SpiceError(f"deck template {name} is missing")
    return Template(path.read_text())


def models_block(kit_name: str, corner: Corner, netlists: list[Path], mismatch: bool = False, library: str | None = None) -> str:
    lines = [f'.lib "{path}" {section}' for path, section in kit.model_sections(kit_name, corner, mismatch, library)]
    lines += [f'.include "{path}"' for path in netlists]
    return "\n".join(lines)


def options_line(options: str) -> str:
    return f".option {options}" if options.strip() else ""


def spiceinit(kit_name: str) -> str:
    lines = [f"osdi '{path}'" for path in kit.osdi_files(kit_name)]
    return "\n".join(lines + ["set num_threads=1", ""])


def transient(step: float, stop: float) -> dict[str, str | int]:
    # a transient deck's step, stop time, maximum step and step limit, in ns
    return {
        "step_limit": int(STEP_LIMIT_FACTOR * stop / step) + STEP_LIMIT_MARGIN,
        "step": f"{step:.4g}n",
        "stop": f"{stop:.12g}n",
        "max_step": f"{step:.4g}n",
    }


def render(name: str, **values) -> str:
    try:
        return template(name).substitute(**values)
    except KeyError as error:
        raise SpiceError(f"deck template {name} needs a value for {error}") from None


def log_tail(log: str) -> str:
    lines = [line for line in log.splitlines() if line.strip()]
    return "\n".join("    " + line for line in lines[-LOG_TAIL_LINES:])


def execute(run: Run, kit_name: str) -> list[raw.Plot]:
    # write a fresh run folder
    run.folder.mkdir(parents=True, exist_ok=True)
    deck_path = run.folder / "deck.sp"
    raw_path = run.folder / "out.raw"
    log_path = run.folder / "ngspice.log"
    for stale in (raw_path, log_path):
        stale.unlink(missing_ok=True)
    deck_path.write_text(run.deck)
    (run.folder / ".spiceinit").write_text(spiceinit(kit_name))

    # one thread per run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=run.folder,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=environment,
        )
    log_text = log_path.read_text(errors="replace")

    # judge the run
    problem = None
    if result.returncode != 0:
        problem = f"ngspice exited with {result.returncode}"
    else:
        lowered = log_text.lower()
        for mark in FAILURE_MARKS:
            if mark in lowered:
                problem = f"the log holds {mark!r}"
                break
    if problem is None:
        # hold a transient to its stop time, because ngspice 45 can stop early, exit with 0
        # and still leave a consistent raw file
        try:
            return raw.read_raw(raw_path, stop_time=run.stop_time)
        except (raw.RawError, FileNotFoundError) as error:
            problem = str(error)
    raise SpiceError(f"run {run.name} failed ({deck_path}): {problem}\n  log ends:\n{log_tail(log_text)}")


def worker_count() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def execute_all(runs: list[Run], kit_name: str, label: str, workers: int | None = None):
    workers = workers or worker_count()
    results, failures = {}, {}
    total = len(runs)
    step = max(1, total // 10)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, run, kit_name): run for run in runs}
        for done, future in enumerate(as_completed(futures), start=1):
            run = futures[future]
            try:
                results[run.name] = future.result()
            except SpiceError as error:
                failures[run.name] = str(error)
            if done % step == 0 or done == total:
                print(f"{label}: {done}/{total} ngspice runs, {len(failures)} failed", file=sys.stderr, flush=True)
    return results, failures
