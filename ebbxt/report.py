import bisect
import math
import statistics
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from ebbxt import cases, crosstalk, files, pairs, pending, routes, routeset, spef, sta, stack
from ebbxt.project import Project

GENERATED_BY = "ebbxt report"
EDGES = ("rise", "fall")
HELD = tuple(crosstalk.HELD.values())
FACTORS = tuple(f"cc{factor}" for factor in spef.FACTORS)
VIEWS = ("pairs", "skew", "closed_form", "sta")
VIEW_NAMES = {
    "pairs": "pair runs (quiet, aligned and glitch)",
    "skew": "skew sweep",
    "closed_form": "closed forms (deltas and glitch peaks)",
    "sta": "OpenSTA",
}
# the worst skewed delta of each case, as the sweep's bisection seeks it: the least in phase, the largest out of phase
WORST_SKEW = {"in_phase": ("least_ps", "least_skew_ns"), "out_of_phase": ("largest_ps", "largest_skew_ns")}
NOT_SCHEDULED = "not scheduled"


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Histogram:
    name: str
    title: str
    unit: str
    edges: tuple[float, ...]


# fixed bins, each holding its lower edge, with an open bin below the first edge and one from the last edge up
HISTOGRAMS = (
    Histogram("delta_error", "Closed-form delta less the direct delta", "ps", tuple(step / 2 for step in range(-8, 9))),
    Histogram("glitch_error", "Closed-form glitch peak less the direct peak", "mV", tuple(float(edge) for edge in range(-25, 30, 5))),
    Histogram("path_error", "OpenSTA path delay at 1 x against the quiet direct path delay", "%", tuple(step * 2.5 for step in range(-8, 9))),
)

# Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications, Section 4 and Conclusions:
# the average and largest error against SPICE in percent, of the aggressor's buffer and of the victim's, as printed
PAPER = (
    ("in-phase propagation delay (fast ramps)", "in_phase", ("3.34", "6.99"), ("1.71", "2.75")),
    ("out-of-phase propagation delay (fast ramps)", "out_of_phase", ("3.44", "6.15"), ("2", "3.91")),
    ("saturation-exit timing, in phase", None, ("5.197", "8.120"), ("4.571", "7.445")),
    ("saturation-exit timing, out of phase", None, ("4.257", "9.827"), ("4.613", "7.662")),
)


@dataclass
class Source:
    path: Path
    content: dict

    def at(self, *keys):
        value = self.content
        for depth, key in enumerate(keys):
            if not isinstance(value, dict) or key not in value:
                raise ReportError(f"{self.path}: no {'/'.join(keys[:depth + 1])}")
            value = value[key]
        return value

    def number(self, *keys) -> float:
        value = self.at(*keys)
        if not routes.number(value):
            raise ReportError(f"{self.path}: {'/'.join(keys)} is {value!r}, not a number")
        return float(value)

    def folder(self, *keys) -> str:
        value = self.at(*keys)
        if not isinstance(value, str) or not value:
            raise ReportError(f"{self.path}: {'/'.join(keys)} is {value!r}, not a run folder")
        return value

    def folders(self, *keys) -> list[str]:
        value = self.at(*keys)
        if not isinstance(value, list) or not value or not all(isinstance(folder, str) and folder for folder in value):
            raise ReportError(f"{self.path}: {'/'.join(keys)} is {value!r}, not a list of run folders")
        return value

    def verdict(self, *keys) -> bool:
        value = self.at(*keys)
        if not isinstance(value, bool):
            raise ReportError(f"{self.path}: {'/'.join(keys)} is {value!r}, not true or false")
        return value


def read(path: Path, what: str, writer: str) -> Source:
    return Source(path, files.read_json(path, what, ReportError, writer))


def read_checked(path: Path, what: str, writer: str, list_name: str) -> Source:
    # key the check's entries, so that a missing case is named by its key
    entries = files.read_json(path, what, ReportError, writer).get(list_name)
    if not isinstance(entries, list) or not all(isinstance(entry, dict) and isinstance(entry.get("key"), str) for entry in entries):
        raise ReportError(f"{path}: the {what} has no list {list_name!r} of keyed entries")
    keyed = {entry["key"]: entry for entry in entries}
    if len(keyed) != len(entries):
        raise ReportError(f"{path}: the {what} holds a key twice")
    return Source(path, keyed)


def agree(check: Source, keys: tuple, found: float, source: Source):
    # refuse a check file from another run than its source, because its errors would belong to other figures
    checked = check.number(*keys)
    if not math.isclose(checked, found, rel_tol=1e-9, abs_tol=1e-9):
        raise ReportError(f"{check.path}: {'/'.join(keys)} is {checked!r}, but {source.path} gives {found!r}; run the check again")


@dataclass(frozen=True)
class Absent:
    reason: str
    row: str | None


@dataclass
class Plan:
    route_set: routeset.RouteSet
    liberty: list[str]
    skew_corners: list[str]
    left_out: dict[str, dict[str, str]]

    def absent(self, view: str, corner: str, route: str) -> Absent | None:
        kind = self.route_set.routes[route].kind
        if corner not in self.liberty:
            if view == "sta":
                return Absent(f"{corner} is a study corner, which has no Liberty, so OpenSTA does not time it", None)
            if kind != "core":
                return Absent(f"no I/O cell runs at the study corner {corner}", f"plan:paths:{kind}/{corner}")
            return Absent(f"the study corner {corner} runs the core routes of a route set of its own", None)
        if route in self.left_out[corner]:
            reason = f"left out of the route network at {corner}: {self.left_out[corner][route]}"
            return Absent(reason, f"routes:{self.route_set.name}/{corner}/{route}")
        if view == "skew" and corner not in self.skew_corners:
            return Absent(f"the skew sweep runs only at {', '.join(self.skew_corners) or 'no corner'}", None)
        neighbours = len(self.route_set.neighbours(route))
        if view == "closed_form" and neighbours != 1:
            reason = f"{neighbours} neighbours; the closed forms describe a victim with one"
            return Absent(reason, "plan:pairs:three_routes" if neighbours > 1 else None)
        return None

    def summary(self, corners: list[str]) -> str:
        study = [corner for corner in corners if corner not in self.liberty]
        text = (
            f"The run plan schedules the pair runs, the closed forms of every victim with one neighbour and OpenSTA at "
            f"every Liberty corner, and the skew sweep at {', '.join(self.skew_corners) or 'no corner'}."
        )
        if study:
            text += f" The study corner {', '.join(study)} runs a route set of its own, so nothing of this one runs there."
        return text


@dataclass
class Findings:
    route_set: routeset.RouteSet
    source: str
    corners: list[str]
    revision: str
    plan: Plan
    sections: list[str] = field(default_factory=list)
    errors: dict[str, dict[str, list[float]]] = field(default_factory=lambda: {histogram.name: {} for histogram in HISTOGRAMS})
    delay_errors: dict[str, dict[str, list[float]]] = field(default_factory=lambda: {case: {} for case in cases.SWITCHING})
    misses: list[list[str]] = field(default_factory=list)

    def add(self, kind: dict, group: str, corner: str, value: float):
        kind[group].setdefault(corner, []).append(value)


def listed(names) -> str:
    names = list(names)
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else "".join(names)


def cell(text: str) -> str:
    return text.replace("|", "\\|").replace("\n", " ")


def table(header: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return "\n".join(lines + ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows])


def quoted(path: Path, build: Path) -> str:
    return f"`{path.relative_to(build).as_posix()}`"


def runs_text(folders: list[str]) -> str:
    if len(folders) == 1:
        return f"`{folders[0]}`"
    return f"`{folders[0]}` to `{Path(folders[-1]).name}` ({len(folders)} runs)"


def pending_text(absent: Absent, rows: dict[str, str], where: str) -> str:
    if absent.row is None:
        return "none; the run plan leaves it out"
    found = pending.naming(absent.row, rows)
    if not found:
        raise ReportError(f"{where}: the run plan leaves this out ({absent.reason}), but {pending.PENDING} names no row {absent.row}")
    return "; ".join(f"`{row}`: {rows[row]}" for row in found)


def route_of(key: str, check: Source) -> str:
    parts = key.split("/")
    if len(parts) < 4:
        raise ReportError(f"{check.path}: the key {key!r} names no route set, corner and route")
    return parts[2]


def miss_row(check: str, key: str, figures: str, error: str, bound: str, rows: dict[str, str]) -> list[str]:
    found = pending.naming(key, rows)
    named = "; ".join(f"`{row}`: {rows[row]}" for row in found) if found else f"not named in {pending.PENDING}"
    return [check, key.split(":", 1)[1], figures, error, bound, named]


class CornerReport:
    def __init__(self, findings: Findings, corner: str, build: Path, rows: dict[str, str]):
        self.findings, self.corner, self.build, self.rows = findings, corner, build, rows
        self.name = findings.route_set.name
        self.routes = list(findings.route_set.routes)
        self.absent = {(view, route): findings.plan.absent(view, corner, route) for view in VIEWS for route in self.routes}
        self.direct = self.forms = self.checked = self.timed = self.timed_checked = None

        # the files of the scheduled views
        name = self.name
        if self.scheduled("pairs"):
            self.direct = read(pairs.result_path(build, corner, name), "direct pair result", "simulate")
        if self.scheduled("closed_form"):
            self.forms = read(crosstalk.result_path(build, corner, name), "closed-form result", "closed-form")
            self.checked = read_checked(crosstalk.result_path(build, corner, name, ".check"), "closed-form check", "closed-form-check", "cases")
        if self.scheduled("sta"):
            self.timed = read(sta.result_path(build, corner, name), "OpenSTA result", "sta")
            self.timed_checked = read_checked(sta.result_path(build, corner, name, ".check"), "static timing check", "sta-check", "paths")

    def scheduled(self, view: str) -> list[str]:
        return [route for route in self.routes if self.absent[(view, route)] is None]

    def key(self, *parts: str) -> str:
        return "/".join((self.name, self.corner, *parts))

    def introduction(self) -> str:
        where = f"Route set {self.name} at {self.corner}, written at {self.findings.revision}."
        parts = []
        if self.direct:
            parts.append(f"The direct figures come from {quoted(self.direct.path, self.build)}.")
        if self.forms:
            parts.append(f"The closed forms come from {quoted(self.forms.path, self.build)} and their errors from {quoted(self.checked.path, self.build)}.")
        if self.timed:
            runs = ", ".join(f"`{self.timed.folder('runs', factor)}`" for factor in FACTORS)
            parts.append(
                f"OpenSTA's figures come from {quoted(self.timed.path, self.build)} (runs {runs}) and its errors from "
                f"{quoted(self.timed_checked.path, self.build)}."
            )
        if not parts:
            return where + " No figure is scheduled at this corner."
        return " ".join([where, *parts, "Run folders are named as these files give them, relative to the build folder."])

    def paths(self) -> str:
        rows = []
        for route in self.scheduled("pairs"):
            for edge in EDGES:
                quiet = self.direct.number("victims", route, cases.QUIET, edge, "delay_ns")
                path = self.direct.number("victims", route, cases.QUIET, edge, "path_delay_ns")
                row = [route, edge, f"{1000 * quiet:.2f}", f"{1000 * path:.2f}"]
                if self.absent[("sta", route)]:
                    row += [NOT_SCHEDULED] * 6
                else:
                    key = self.key(route, edge)
                    timed = [self.timed.number("paths", route, factor, edge, "delay_ns") for factor in FACTORS]
                    agree(self.timed_checked, (key, "direct_ns"), path, self.direct)
                    agree(self.timed_checked, (key, "timed_ns"), timed[1], self.timed)
                    error = self.timed_checked.number(key, "error_pct")
                    self.findings.add(self.findings.errors, "path_error", self.corner, error)
                    row += [f"{1000 * value:.2f}" for value in timed]
                    row += [f"{error:+.2f}", f"{self.timed_checked.number(key, 'bound_pct'):g}", "within" if self.timed_checked.verdict(key, "passed") else "miss"]
                rows.append(row + [f"`{self.direct.folder('victims', route, cases.QUIET, 'run')}`"])
        header = [
            "route", "edge", "quiet delay to the far node (ps)", "quiet path delay (ps)", "OpenSTA at 0 x (ps)", "OpenSTA at 1 x (ps)",
            "OpenSTA at 2 x (ps)", "OpenSTA error at 1 x (%)", "bound (%)", "verdict", "direct run",
        ]
        return f"### Quiet delays and whole paths at {self.corner}\n\n" + table(header, rows)

    def deltas(self) -> str:
        rows = []
        for route in self.scheduled("pairs"):
            for case in cases.SWITCHING:
                for edge in EDGES:
                    direct = self.direct.number("victims", route, case, edge, "delta_ps")
                    row = [route, case.replace("_", " "), edge, f"{direct:+.2f}", *self.closed_delta(route, case, edge, direct)]
                    if self.absent[("sta", route)]:
                        row.append(NOT_SCHEDULED)
                    else:
                        window = self.timed_checked.at(self.key(route, edge), "window_ps")
                        if not (isinstance(window, list) and len(window) == 2 and all(routes.number(value) for value in window)):
                            raise ReportError(f"{self.timed_checked.path}: {self.key(route, edge)}/window_ps is {window!r}, not two numbers")
                        row.append(f"{window[0 if case == 'in_phase' else 1]:+.2f}")
                    rows.append(row + [f"`{self.direct.folder('victims', route, case, 'run')}`"])
        header = [
            "route", "case", "edge", "direct (ps)", "closed form (ps)", "error (ps)", "bound (ps)", "verdict",
            "OpenSTA window (ps)", "direct run",
        ]
        note = (
            "The OpenSTA window is its delay to the far node at 0 x less that at 1 x beside the in-phase delta, "
            "and at 2 x less that at 1 x beside the out-of-phase delta. It has no bound."
        )
        return f"### Aligned deltas at {self.corner}\n\n{table(header, rows)}\n\n{note}"

    def closed_delta(self, route: str, case: str, edge: str, direct: float) -> list[str]:
        if self.absent[("closed_form", route)]:
            return [NOT_SCHEDULED] * 4
        key = self.key(route, case, edge)
        closed = self.forms.number("victims", route, case, edge, "delta_ps")
        agree(self.checked, (key, "closed_delta_ps"), closed, self.forms)
        agree(self.checked, (key, "direct_delta_ps"), direct, self.direct)
        error = self.checked.number(key, "delta_error_ps")
        self.findings.add(self.findings.errors, "delta_error", self.corner, error)
        delay = self.direct.number("victims", route, case, edge, "delay_ns")
        self.findings.add(self.findings.delay_errors, case, self.corner, 100 * self.checked.number(key, "delay_error_ps") / (1000 * delay))
        verdict = "claimed" if self.checked.verdict(key, "claimed") else "miss"
        return [f"{closed:+.2f}", f"{error:+.2f}", f"{self.checked.number(key, 'bound_ps'):.2f}", verdict]

    def skews(self) -> str:
        rows = []
        for route in self.scheduled("pairs"):
            if self.absent[("skew", route)]:
                if "skew" in self.direct.at("victims", route):
                    raise ReportError(
                        f"{self.direct.path}: {route} has a skew sweep, which the run plan does not schedule at {self.corner}; "
                        "give the report the skew corners that ebbxt simulate was given"
                    )
                continue
            for case, (worst, skew) in WORST_SKEW.items():
                for edge in EDGES:
                    aligned = self.direct.number("victims", route, case, edge, "delta_ps")
                    found = self.direct.number("victims", route, "skew", case, edge, worst)
                    at = 1000 * self.direct.number("victims", route, "skew", case, edge, skew)
                    runs = runs_text(self.direct.folders("victims", route, "skew", case, "runs"))
                    rows.append([route, case.replace("_", " "), edge, f"{aligned:+.2f}", f"{found:+.2f}", f"{at:+.1f}", runs])
        title = f"### Worst skew at {self.corner}\n\n"
        if not rows:
            return title + "The skew sweep is not scheduled at this corner (see the figures not scheduled)."
        header = ["route", "case", "edge", "aligned (ps)", "worst (ps)", "at skew (ps)", "runs"]
        note = "The worst delta is the least in phase and the largest out of phase. A positive skew delays the neighbours."
        return f"{title}{table(header, rows)}\n\n{note}"

    def glitches(self) -> str:
        rows = []
        for route in self.scheduled("pairs"):
            for held in HELD:
                for edge in EDGES:
                    name = f"aggressor_{edge}"
                    direct = 1000 * self.direct.number("victims", route, "glitch", held, name)
                    row = [route, held.replace("_", " "), edge, f"{direct:.1f}"]
                    if self.absent[("closed_form", route)]:
                        row += [NOT_SCHEDULED] * 4
                    else:
                        key = self.key(route, held, name)
                        closed = 1000 * self.forms.number("victims", route, "glitch", held, name, "peak_v")
                        agree(self.checked, (key, "closed_peak_mv"), closed, self.forms)
                        agree(self.checked, (key, "direct_peak_mv"), direct, self.direct)
                        error = self.checked.number(key, "glitch_error_mv")
                        self.findings.add(self.findings.errors, "glitch_error", self.corner, error)
                        verdict = "claimed" if self.checked.verdict(key, "claimed") else "miss"
                        row += [f"{closed:.1f}", f"{error:+.1f}", f"{self.checked.number(key, 'bound_mv'):g}", verdict]
                    rows.append(row + [f"`{self.direct.folder('victims', route, 'glitch', held, 'run')}`"])
        header = ["route", "victim held", "neighbour's far node", "direct (mV)", "closed form (mV)", "error (mV)", "bound (mV)", "verdict", "direct run"]
        return f"### Glitch peaks at {self.corner}\n\n" + table(header, rows)

    def left_out(self) -> str:
        groups = {}
        for view in VIEWS:
            for route in self.routes:
                absent = self.absent[(view, route)]
                if absent:
                    groups.setdefault((view, absent), []).append(route)
        title = f"### Figures not scheduled at {self.corner}\n\n"
        if not groups:
            return title + "Every figure of the run plan is scheduled at this corner."
        rows = []
        for (view, absent), names in groups.items():
            where = f"{self.name}/{self.corner}: {VIEW_NAMES[view]} of {', '.join(names)}"
            rows.append([VIEW_NAMES[view], ", ".join(names), absent.reason, pending_text(absent, self.rows, where)])
        return title + table(["figures", "routes", "reason", "pending row"], rows)

    def misses(self):
        if self.checked:
            for key, entry in self.checked.content.items():
                if route_of(key, self.checked) not in self.routes or entry.get("case") == cases.QUIET or self.checked.verdict(key, "claimed"):
                    continue
                if entry.get("case") == "glitch":
                    figures = f"closed form {self.checked.number(key, 'closed_peak_mv'):.1f} mV, direct {self.checked.number(key, 'direct_peak_mv'):.1f} mV"
                    error, bound = f"{self.checked.number(key, 'glitch_error_mv'):+.1f} mV", f"{self.checked.number(key, 'bound_mv'):g} mV"
                    self.findings.misses.append(miss_row("glitch peak", f"closed_form:{key}", figures, error, bound, self.rows))
                else:
                    figures = f"closed form {self.checked.number(key, 'closed_delta_ps'):+.2f} ps, direct {self.checked.number(key, 'direct_delta_ps'):+.2f} ps"
                    error, bound = f"{self.checked.number(key, 'delta_error_ps'):+.2f} ps", f"{self.checked.number(key, 'bound_ps'):.2f} ps"
                    self.findings.misses.append(miss_row("closed-form delta", f"closed_form:{key}", figures, error, bound, self.rows))
        if self.timed_checked:
            for key in self.timed_checked.content:
                if route_of(key, self.timed_checked) not in self.routes or self.timed_checked.verdict(key, "passed"):
                    continue
                figures = f"OpenSTA {1000 * self.timed_checked.number(key, 'timed_ns'):.2f} ps, direct {1000 * self.timed_checked.number(key, 'direct_ns'):.2f} ps"
                error, bound = f"{self.timed_checked.number(key, 'error_pct'):+.2f}%", f"{self.timed_checked.number(key, 'bound_pct'):g}%"
                self.findings.misses.append(miss_row("whole path", f"sta:{key}", figures, error, bound, self.rows))

    def section(self) -> str:
        parts = [f"## {self.corner}", self.introduction()]
        if self.direct:
            parts += [self.paths(), self.deltas(), self.skews(), self.glitches()]
        parts.append(self.left_out())
        self.misses()
        return "\n\n".join(parts)


def sign_misses(findings: Findings, build: Path, metal, rows: dict[str, str]):
    # the sign check writes no file, so its verdicts are taken from its own function on the same pair results
    corners = [corner for corner in findings.corners if corner in findings.plan.liberty]
    if not corners:
        return
    _, failures, problems = pairs.sign_check(Path(findings.route_set.source), corners, build, metal)
    if problems:
        raise ReportError(f"the sign check cannot run: {'; '.join(problems)}")
    for where, message in failures:
        _, corner, route, case, edge = where.split("/")
        direct = read(pairs.result_path(build, corner, findings.route_set.name), "direct pair result", "simulate")
        delta = direct.number("victims", route, case, edge, "delta_ps")
        bound = f"below -{pairs.SIGN_LIMIT_PS:g} ps" if case == "in_phase" else f"above +{pairs.SIGN_LIMIT_PS:g} ps"
        findings.misses.append(miss_row("sign check", f"signs:{where}", message, f"{delta:+.2f} ps (the direct delta)", bound, rows))


def counts(values, edges) -> list[int]:
    found = [0] * (len(edges) + 1)
    for value in values:
        found[bisect.bisect_right(edges, value)] += 1
    return found


def bin_labels(edges) -> list[str]:
    inner = [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
    return [f"below {edges[0]:g}", *inner, f"{edges[-1]:g} and above"]


def counted(findings: Findings, histogram: Histogram) -> dict[str, list[int]]:
    return {corner: counts(values, histogram.edges) for corner, values in findings.errors[histogram.name].items()}


def draw(histogram: Histogram, by_corner: dict[str, list[int]], path: Path):
    figure = Figure(figsize=(8, 4.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    labels = bin_labels(histogram.edges)
    base = [0] * len(labels)
    for corner, found in by_corner.items():
        axes.bar(range(len(labels)), found, bottom=base, label=corner)
        base = [low + count for low, count in zip(base, found)]
    axes.set_xticks(range(len(labels)), labels, rotation=90)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_xlabel(f"{histogram.title} ({histogram.unit})")
    axes.set_ylabel("cases")
    if by_corner:
        axes.legend(title="corner")
    figure.tight_layout()
    # leave out the software version, so that a picture changes only with its counts
    figure.savefig(path, format="png", dpi=100, metadata={"Software": None})


def histogram_part(findings: Findings, histogram: Histogram, picture: str | None) -> str:
    by_corner = counted(findings, histogram)
    rows = []
    for index, label in enumerate(bin_labels(histogram.edges)):
        found = [values[index] for values in by_corner.values()]
        rows.append([label, *(str(count) for count in found), str(sum(found))])
    parts = [f"### {histogram.title} ({histogram.unit})"]
    if picture:
        parts.append(f"![{histogram.title}]({picture})")
    parts.append(table([f"bin ({histogram.unit})", *by_corner, "every corner"], rows))
    if not by_corner:
        parts.append("No case of this kind is scheduled at the report's corners.")
    return "\n\n".join(parts)


def paper_part(findings: Findings) -> str:
    rows = []
    for figure, case, aggressor, victim in PAPER:
        if case is None:
            ours = "not computed by ebbxt"
        else:
            values = [abs(value) for corner_values in findings.delay_errors[case].values() for value in corner_values]
            corners = ", ".join(findings.delay_errors[case])
            ours = f"{statistics.fmean(values):.2f}% / {max(values):.2f}% over {len(values)} cases at {corners}" if values else "no case judged"
        rows.append([figure, f"{aggressor[0]}% / {aggressor[1]}%", f"{victim[0]}% / {victim[1]}%", ours])
    text = (
        "Dynamic Crosstalk Analysis in Coupled Interconnects for Ultra-Low Power Applications, Section 4 and Conclusions, "
        "gives its errors on delays against SPICE runs of its own sub-threshold buffers. They are printed beside ebbxt's "
        "closed-form delay errors for comparison only, and are never used as limits. ebbxt's figure is the size of the "
        "closed-form delay error to the far node over the direct delay, for every judged victim edge of the case."
    )
    header = ["figure", "paper, aggressor: average / largest", "paper, victim: average / largest", "ebbxt, every victim: average / largest"]
    return f"## The paper's own figures\n\n{text}\n\n{table(header, rows)}"


def bounds_part() -> str:
    rows = [
        [
            "closed-form delta", f"within {crosstalk.DELTA_LIMIT_PCT:g}% of the direct delta or {crosstalk.DELTA_LIMIT_PS:g} ps, whichever is larger",
            "`ebbxt closed-form-check`",
        ],
        ["closed-form glitch peak", f"within {crosstalk.GLITCH_LIMIT_MV:g} mV of the direct peak", "`ebbxt closed-form-check`"],
        ["OpenSTA path delay at 1 x", f"within {sta.PATH_LIMIT_PCT:g}% of the quiet direct path delay", "`ebbxt sta-check`"],
        [
            "aligned direct delta of a pair at minimum spacing",
            f"in phase below -{pairs.SIGN_LIMIT_PS:g} ps, out of phase above +{pairs.SIGN_LIMIT_PS:g} ps", "`ebbxt signs`",
        ],
    ]
    return table(["figure", "bound", "judged by"], rows)


def markdown(findings: Findings, pictures: dict[str, str | None]) -> str:
    name = findings.route_set.name
    opening = (
        f"Written by `{GENERATED_BY}` for the route set {name} (`{findings.source}`) at {listed(findings.corners)}, "
        f"at {findings.revision}. Every figure below comes from the JSON files of the build folder, which name the run "
        f"folder of each figure, and every error and verdict from the file of the check that judged it. Delays, deltas and "
        f"skews are in ps and glitch peaks in mV. An error is the closed form or OpenSTA less the direct run. "
        f"{findings.plan.summary(findings.corners)} A figure that is not scheduled is marked so, with its reason and pending row under its corner."
    )
    misses = table(["check", "case", "figures", "error", "bound", "pending row"], findings.misses) if findings.misses else "No case is outside its bound."
    parts = [
        f"# Crosstalk report of {name}", opening, "## Bounds", bounds_part(), *findings.sections,
        "## Errors against the direct runs",
        "The bins are fixed. Each holds its lower edge, and the first and last bins are open.",
        *(histogram_part(findings, histogram, pictures.get(histogram.name)) for histogram in HISTOGRAMS),
        "## Misses",
        "Every case outside its bound, from the files of the closed-form and static timing checks, from the sign check "
        "on the direct pair results, and with the row of `signoff/pending` that names it.",
        misses, paper_part(findings),
    ]
    return "\n\n".join(parts) + "\n"


def revision(root: Path) -> str:
    found = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        return "no git revision, because the project is not a git checkout"
    return f"revision `{found.stdout.strip()}`"


def collect(project: Project, route_set_path: Path, corners: list[str], skew_corners: list[str], build: Path) -> Findings:
    metal = stack.kit_stack(project.kit)
    route_set = routeset.read(route_set_path, metal)
    rows = pending.rows(project.root)
    liberty = [corner.name for corner in project.corners]

    # the plan's left-out routes from each Liberty corner's network
    left_out = {}
    for corner in corners:
        if corner in liberty:
            left_out[corner] = routes.read_network(routes.network_path(build, corner, route_set.name), ReportError)["left_out"]
    plan = Plan(route_set, liberty, skew_corners, left_out)
    try:
        source = Path(route_set_path).resolve().relative_to(project.root).as_posix()
    except ValueError:
        source = str(route_set_path)
    findings = Findings(route_set, source, corners, revision(project.root), plan)
    for corner in corners:
        findings.sections.append(CornerReport(findings, corner, build, rows).section())
    sign_misses(findings, build, metal, rows)
    return findings


def outputs(build: Path, name: str) -> tuple[Path, dict[str, Path]]:
    folder = build / "report"
    return folder / f"{name}.md", {histogram.name: folder / f"{name}.{histogram.name}.png" for histogram in HISTOGRAMS}


def write(project: Project, route_set_path: Path, corners: list[str], skew_corners: list[str], build: Path) -> list[Path]:
    document, pictures = outputs(build, Path(route_set_path).stem)
    with files.replacing([document, *pictures.values()]):
        findings = collect(project, route_set_path, corners, skew_corners, build)
        document.parent.mkdir(parents=True, exist_ok=True)
        for histogram in HISTOGRAMS:
            draw(histogram, counted(findings, histogram), pictures[histogram.name])
        document.write_text(markdown(findings, {key: path.name for key, path in pictures.items()}))
    return [document, *pictures.values()]
