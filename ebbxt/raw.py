from dataclasses import dataclass, field
from os import PathLike
from pathlib import Path

import numpy

HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points", "Variables")
OPTIONAL_KEYS = ("Command", "Option", "Dimensions")
STOP_RELATIVE_TOLERANCE = 1e-9
STOP_ABSOLUTE_TOLERANCE = 1e-21


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list[str]
    data: dict[str, numpy.ndarray]
    path: str = field(default="", repr=False)

    def __getitem__(self, name: str) -> numpy.ndarray:
        vector = self.data.get(name.lower())
        if vector is None:
            raise RawError(
                f"{self.path}: no vector {name!r} in plot {self.name!r}"
                f" (has {', '.join(self.variables)})"
            )
        return vector

    @property
    def time(self) -> numpy.ndarray:
        return self["time"]


def read_raw(path: str | PathLike, stop_time: float | None = None) -> list[Plot]:
    # read the whole file
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file: {error.strerror}") from error
    if not content:
        raise RawError(f"{path}: empty file, not a raw file")

    # read every plot
    plots = []
    offset = 0
    while offset < len(content):
        if plots and not content.startswith(b"Title:", offset):
            raise RawError(
                f"{path}: {len(content) - offset} extra bytes after plot {len(plots)}"
                f" ({plots[-1].name}) that do not start a next plot"
            )
        plot, offset = _read_plot(content, offset, path, len(plots) + 1)
        plots.append(plot)

    # check the stop time
    if stop_time is not None:
        for number, plot in enumerate(plots, 1):
            _check_stop(plot, stop_time, path, number)
    return plots


def _next_line(content: bytes, offset: int) -> tuple[str | None, int]:
    if offset >= len(content):
        return None, offset
    end = content.find(b"\n", offset)
    if end < 0:
        end = len(content)
    return content[offset:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(content: bytes, offset: int, path: Path, number: int) -> tuple[Plot, int]:
    where = f"{path}: plot {number}"

    # read the header
    header = {}
    expected = 0
    while expected < len(HEADER_KEYS):
        line, offset = _next_line(content, offset)
        if line is None:
            raise RawError(
                f"{where}: file ends inside the header, before '{HEADER_KEYS[expected]}:'"
            )
        key, colon, value = line.partition(":")
        if colon and key == HEADER_KEYS[expected]:
            header[key] = value.strip()
            expected += 1
        elif not (colon and expected > 0 and key in OPTIONAL_KEYS):
            if number == 1 and expected == 0:
                raise RawError(f"{where}: not a raw file, first line is {line[:60]!r}")
            raise RawError(
                f"{where}: expected '{HEADER_KEYS[expected]}:' line, found {line[:60]!r}"
            )

    # data type and counts
    flags = header["Flags"]
    if "complex" in flags.split():
        dtype = numpy.dtype("<c16")
    elif "real" in flags.split():
        dtype = numpy.dtype("<f8")
    else:
        raise RawError(f"{where}: Flags {flags!r} say neither real nor complex")
    variable_count = _count(header, "No. Variables", where)
    point_count = _count(header, "No. Points", where)
    if point_count == 0:
        raise RawError(f"{where} ({header['Plotname']}): No. Points is 0, the run wrote no data")

    # read the variable lines
    variables = []
    while True:
        line, offset = _next_line(content, offset)
        if line is None:
            raise RawError(f"{where}: file ends before the 'Binary:' or 'Values:' line")
        if line in ("Binary:", "Values:"):
            break
        fields = line.strip().split("\t")
        if len(fields) < 3 or fields[0] != str(len(variables)) or not fields[1]:
            raise RawError(f"{where}: bad variable line {line[:60]!r}")
        variables.append(fields[1].lower())
    if len(variables) != variable_count:
        raise RawError(
            f"{where}: No. Variables is {variable_count} but {len(variables)} variables are listed"
        )

    # read the data
    if line == "Binary:":
        table, offset = _read_binary(content, offset, dtype, point_count, variable_count, where)
    else:
        table, offset = _read_ascii(content, offset, dtype, point_count, variable_count, where)

    # one vector per name
    data = {}
    for column, name in enumerate(variables):
        vector = table[:, column].copy()
        if name in data and not numpy.array_equal(data[name], vector, equal_nan=True):
            raise RawError(f"{where}: vector {name!r} is listed twice with different values")
        data[name] = vector
    plot = Plot(header["Title"], header["Plotname"], flags, variables, data, str(path))
    return plot, offset


def _count(header: dict[str, str], key: str, where: str) -> int:
    value = header[key]
    if not value.isdigit():
        raise RawError(f"{where}: {key} is {value!r}, not a count")
    if key == "No. Variables" and int(value) == 0:
        raise RawError(f"{where}: No. Variables is 0")
    return int(value)


def _read_binary(
    content: bytes, offset: int, dtype: numpy.dtype, point_count: int, variable_count: int, where: str
) -> tuple[numpy.ndarray, int]:
    value_count = point_count * variable_count
    size = value_count * dtype.itemsize
    if offset + size > len(content):
        raise RawError(
            f"{where}: file cut inside the data, header implies {size} bytes,"
            f" {len(content) - offset} present"
        )
    table = numpy.frombuffer(content, dtype, count=value_count, offset=offset)
    return table.reshape(point_count, variable_count), offset + size


def _read_ascii(
    content: bytes, offset: int, dtype: numpy.dtype, point_count: int, variable_count: int, where: str
) -> tuple[numpy.ndarray, int]:
    # data to the next plot
    end = content.find(b"\nTitle:", offset - 1)
    end = len(content) if end < 0 else end + 1
    tokens = content[offset:end].split()

    # count and index the points
    row = variable_count + 1
    if len(tokens) != point_count * row:
        too_few = len(tokens) < point_count * row
        state = "cut inside the data" if too_few else "extra values after the data"
        raise RawError(
            f"{where}: {state}, header implies {point_count * row} fields"
            f" (index and values), {len(tokens)} present"
        )
    indices = tokens[0::row]
    if indices != [str(index).encode() for index in range(point_count)]:
        raise RawError(f"{where}: point indices in the Values block are not 0 to {point_count - 1}")
    values = [token for index, token in enumerate(tokens) if index % row]

    # parse real or complex values
    try:
        if dtype.kind == "c":
            parts = [value.split(b",") for value in values]
            if any(len(part) != 2 for part in parts):
                raise ValueError("complex value without exactly one comma")
            pairs = numpy.array(parts, dtype=numpy.float64)
            table = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            table = numpy.array(values, dtype=numpy.float64)
    except ValueError as error:
        raise RawError(f"{where}: bad number in the Values block: {error}") from error
    return table.reshape(point_count, variable_count), end


def _check_stop(plot: Plot, stop_time: float, path: Path, number: int) -> None:
    if "time" not in plot.data:
        return
    where = f"{path}: plot {number} ({plot.name})"
    time = plot.data["time"].real
    if numpy.any(numpy.diff(time) <= 0) or not numpy.all(numpy.isfinite(time)):
        raise RawError(f"{where}: time vector is not strictly increasing")
    end = time[-1]
    tolerance = STOP_RELATIVE_TOLERANCE * abs(stop_time) + STOP_ABSOLUTE_TOLERANCE
    if end < stop_time - tolerance:
        raise RawError(f"{where}: run stopped early at {end:.10g} s of {stop_time:.10g} s")
    if end > stop_time + tolerance:
        raise RawError(f"{where}: run ends at {end:.10g} s, past the stop time {stop_time:.10g} s")
