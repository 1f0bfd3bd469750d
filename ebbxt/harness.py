from pathlib import Path


def start_port(route: dict) -> str:
    return f"{route['name']}_in"


def end_port(route: dict) -> str:
    return f"{route['name']}_out"


def verilog(network: dict) -> str:
    name, routes = network["route_set"], network["routes"]
    ports = [port for route in routes for port in (start_port(route), end_port(route))]
    lines = [
        f"// {name} at the {network['corner']} corner, written by ebbxt routes from the cells of that corner's libraries",
        f"module {name} ({', '.join(ports)});",
    ]
    for route in routes:
        lines += [f"  input {start_port(route)};", f"  output {end_port(route)};"]
    lines += [f"  wire {route['name']};" for route in routes]
    for route in routes:
        driver, end = route["driver"], route["end"]
        lines += [
            f"  {driver['cell']} {route['name']}_drv (.{driver['input']}({start_port(route)}), .{driver['pin']}({route['name']}));",
            f"  {end['cell']} {route['name']}_end (.{end['pin']}({route['name']}), .{end['output']}({end_port(route)}));",
        ]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def constraints(network: dict) -> str:
    # an input transition is read in the thresholds of the library of the pin it drives
    lines = [f"# {network['route_set']} at the {network['corner']} corner, written by ebbxt routes", ""]
    for route in network["routes"]:
        transition = route["pad_ramp_ns"] or route["input_transition_ns"]
        lines.append(f"set_input_transition {transition:.6g} [get_ports {start_port(route)}]")
    for route in network["routes"]:
        if route["board_load_pf"]:
            lines.append(f"set_load {route['board_load_pf']:.6g} [get_ports {end_port(route)}]")
    lines.append("")
    return "\n".join(lines)


def paths(folder: Path, name: str) -> tuple[Path, Path]:
    return folder / f"{name}.v", folder / f"{name}.sdc"


def write(network: dict, folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    written = paths(folder, network["route_set"])
    for path, content in zip(written, (verilog(network), constraints(network))):
        path.write_text(content)
    return list(written)
