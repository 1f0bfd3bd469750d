import argparse
import sys
from pathlib import Path

from ebbxt import characterise, pending, project, routes, study, sweep


ROUTE_SET = "tests/cases/ring_sample.toml"


def split(text: str | None) -> list[str] | None:
    return [item.strip() for item in text.split(",") if item.strip()] if text else None


def run_characterise(arguments) -> int:
    config = project.load(arguments.project)
    build = Path(arguments.project) / arguments.build
    cells = split(arguments.cells) or config.cells
    corners = split(arguments.corners) or [corner.name for corner in config.corners]
    targets = characterise.characterise(config, cells, corners, build, arguments.jobs)
    written = characterise.write_libraries(config, targets, build)
    characterise.write_summary(targets, build)
    for path in written:
        print(f"wrote {path}")

    above = 0
    for result in characterise.compare_with_kit(config, targets, written, build):
        failed = result["median_error_pct"] > result["limit_pct"]
        above += failed
        print(
            f"{'FAIL' if failed else 'pass'} {result['library']}: median error against {result['kit']} "
            f"{result['median_error_pct']:.2f}% over {result['entries']} entries (limit {result['limit_pct']:g}%)",
            file=sys.stderr if failed else sys.stdout,
        )

    listed = pending.rows(arguments.project)
    unlisted = 0
    for target in targets:
        if target.miss is None:
            continue
        key = f"ebbxt:liberty:{target.cell.name}/{target.corner.name}/present"
        known = pending.names(key, listed)
        unlisted += not known
        print(f"{'listed' if known else 'NEW'} miss {key}: {target.miss}", file=sys.stderr)
    return 1 if unlisted or above else 0


def run_routes(arguments) -> int:
    config = project.load(arguments.project)
    corners = split(arguments.corners) or [corner.name for corner in config.corners]
    root = Path(arguments.project)
    written, left_out = routes.write_networks(config, root / arguments.route_set, corners, root / arguments.build)
    for path in written:
        print(f"wrote {path}")
    listed = pending.rows(arguments.project)
    unlisted = 0
    for name, reason in left_out.items():
        key = f"ebbxt:routes:{name}"
        known = pending.names(key, listed)
        unlisted += not known
        print(f"{'listed' if known else 'NEW'} route left out {key}: {reason}", file=sys.stderr)
    return 1 if unlisted else 0


def run_pad_options(arguments) -> int:
    config = project.load(arguments.project)
    result = study.pad_options(config, Path(arguments.project) / arguments.build, arguments.jobs)
    for key, options in sorted(result["finished_with"].items()):
        print(f"finished on the kit netlist: {key} with '{options}'")
    for kind in ("pad_effects", "netlist_difference", "core_effects"):
        for key, item in sorted(result[kind].items()):
            if "failures" in item:
                print(f"{kind} {key}: failed: {item['failures'][0]}")
            else:
                print(
                    f"{kind} {key}{' under ' + repr(item['options']) if 'options' in item else ''}: "
                    f"delay {item['delay_pct']:.3f}% ({item['delay_ps']:.2f} ps), "
                    f"slew {item['slew_pct']:.3f}% ({item['slew_ps']:.2f} ps) over {item['points']} points"
                )
    print(f"decision: {result['decision']}, because {result['reason']}")
    return 0


def run_fit(arguments) -> int:
    config = project.load(arguments.project)
    corners = split(arguments.corners) or [corner.name for corner in config.corners] + [sweep.SUBVT.name]
    for path in sweep.fit_devices(config, Path(arguments.project) / arguments.build, corners, arguments.jobs):
        print(f"wrote {path}")
    return 0


def subcommand(commands, name: str, text: str, handler):
    command = commands.add_parser(name, help=text)
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: the core count)")
    command.add_argument("--build", default="build", help="build folder, relative to the project")
    command.add_argument("--project", default=".", help="project root holding signoff/ebbxt.toml")
    command.set_defaults(handler=handler)
    return command


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ebbxt")
    commands = parser.add_subparsers(dest="command", required=True)
    command = subcommand(commands, "characterise", "write NLDM Liberty from ngspice runs", run_characterise)
    command.add_argument("--cells", help="comma-separated cell names (default: the sign-off configuration's cells)")
    command.add_argument("--corners", help="comma-separated corner names (default: every Liberty corner)")
    command = subcommand(commands, "fit", "fit transistor current models to ngspice sweeps", run_fit)
    command.add_argument("--corners", help="comma-separated corner names (default: every Liberty corner and subvt)")
    command = subcommand(commands, "routes", "write the route networks of a route set for every corner", run_routes)
    command.add_argument("route_set", nargs="?", default=ROUTE_SET, help=f"route set, relative to the project (default: {ROUTE_SET})")
    command.add_argument("--corners", help="comma-separated corner names (default: every Liberty corner)")
    subcommand(commands, "pad-options", "study ngspice options for the kit's pad netlists", run_pad_options)
    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except Exception as error:
        if type(error).__module__.startswith("ebbxt"):
            print(f"ebbxt: {error}", file=sys.stderr)
            return 2
        raise


if __name__ == "__main__":
    sys.exit(main())
