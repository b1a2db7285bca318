"""Readers for ngspice raw files and for the measure lines of ngspice logs."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class SpiceOutputError(Exception):
    """Simulator output that is missing, truncated or cannot be read."""


@dataclass
class Plot:
    """One plot of a raw file. Names are lower case, in file order."""

    name: str
    title: str
    flags: str
    variables: list
    types: dict
    data: dict = field(repr=False)
    source: str = ""

    @property
    def points(self):
        return len(self.data[self.variables[0]])

    @property
    def scale(self):
        return self.data[self.variables[0]]

    def get(self, name):
        key = name.lower()
        if key not in self.data:
            raise SpiceOutputError(
                f"{self.source}: plot '{self.name}' has no vector '{name}' "
                f"(it has {', '.join(self.variables)})"
            )
        return self.data[key]


_REQUIRED = ("plotname", "flags", "no. variables", "no. points")


def read_raw(path):
    """Every plot of an ngspice raw file, ASCII or binary, real or complex."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise SpiceOutputError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not content.strip():
        raise SpiceOutputError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def read_plot(path, plotname=None):
    """The one plot of a raw file, or the one whose name starts with plotname."""
    plots = read_raw(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot.name.lower().startswith(plotname.lower())]
    if len(plots) != 1:
        raise SpiceOutputError(f"{path}: expected one plot named '{plotname}', found {len(plots)}")
    return plots[0]


def _next_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise SpiceOutputError(f"{path}: raw file ends inside a header")
    try:
        line = content[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise SpiceOutputError(f"{path}: garbled header near byte {position}") from error
    return line, end + 1


def _read_plot(content, position, path):
    # header, up to the Variables line
    header = {}
    while True:
        line, position = _next_line(content, position, path)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise SpiceOutputError(f"{path}: garbled header line '{line}'")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()

    missing = [key for key in _REQUIRED if key not in header]
    if missing:
        raise SpiceOutputError(f"{path}: raw header lacks {', '.join(missing)}")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError as error:
        raise SpiceOutputError(f"{path}: garbled variable or point count") from error
    if variable_count < 1 or point_count < 0:
        raise SpiceOutputError(f"{path}: garbled variable or point count")

    flags = header["flags"].lower().split()
    if ("complex" in flags) == ("real" in flags):
        raise SpiceOutputError(f"{path}: flags '{header['flags']}' say neither real nor complex")
    complex_data = "complex" in flags

    # variable table
    names, types = [], {}
    for index in range(variable_count):
        line, position = _next_line(content, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise SpiceOutputError(f"{path}: garbled variable line '{line}'")
        name = fields[1].lower()
        if name in types:
            raise SpiceOutputError(f"{path}: vector '{name}' appears twice")
        names.append(name)
        types[name] = fields[2].lower()

    marker, position = _next_line(content, position, path)
    marker = marker.strip().lower()
    if marker == "binary:":
        values, position = _binary_values(content, position, variable_count, point_count, complex_data, path)
    elif marker == "values:":
        values, position = _ascii_values(content, position, variable_count, point_count, complex_data, path)
    else:
        raise SpiceOutputError(f"{path}: expected Values or Binary, found '{marker}'")

    if not np.all(np.isfinite(values)):
        raise SpiceOutputError(f"{path}: plot '{header['plotname']}' holds NaN or infinite values")

    data = {}
    for index, name in enumerate(names):
        data[name] = values[:, index]
    # ngspice stores the frequency scale of a complex plot as complex
    if complex_data and not np.any(data[names[0]].imag):
        data[names[0]] = data[names[0]].real

    plot = Plot(
        name=header["plotname"],
        title=header.get("title", ""),
        flags=header["flags"],
        variables=names,
        types=types,
        data=data,
        source=str(path),
    )
    return plot, position


def _binary_values(content, position, variable_count, point_count, complex_data, path):
    width = 16 if complex_data else 8
    size = point_count * variable_count * width
    block = content[position:position + size]
    if len(block) < size:
        raise SpiceOutputError(
            f"{path}: binary block holds {len(block)} bytes, {size} expected for {point_count} points"
        )
    values = np.frombuffer(block, dtype="<f8")
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(point_count, variable_count), position + size


def _number(text, complex_data, path):
    try:
        if complex_data:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError(text)
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError as error:
        raise SpiceOutputError(f"{path}: cannot read value '{text}'") from error


def _ascii_values(content, position, variable_count, point_count, complex_data, path):
    values = np.zeros((point_count, variable_count), dtype=complex if complex_data else float)
    tokens = []
    needed = point_count * (variable_count + 1)
    while len(tokens) < needed:
        if position >= len(content):
            raise SpiceOutputError(
                f"{path}: values end after {len(tokens) // (variable_count + 1)} of {point_count} points"
            )
        end = content.find(b"\n", position)
        end = len(content) if end < 0 else end
        try:
            line = content[position:end].decode("ascii")
        except UnicodeDecodeError as error:
            raise SpiceOutputError(f"{path}: garbled values near byte {position}") from error
        if ":" in line:
            raise SpiceOutputError(
                f"{path}: values end after {len(tokens) // (variable_count + 1)} of {point_count} points"
            )
        tokens.extend(line.split())
        position = end + 1

    if len(tokens) != needed:
        raise SpiceOutputError(f"{path}: a point holds more values than the header lists")
    for point in range(point_count):
        row = tokens[point * (variable_count + 1):(point + 1) * (variable_count + 1)]
        if row[0] != str(point):
            raise SpiceOutputError(f"{path}: point {point} is numbered '{row[0]}'")
        values[point] = [_number(text, complex_data, path) for text in row[1:]]
    return values, position


def port_matrix(plot, kind="s", ports=None):
    """Stack the s_i_j (or y_i_j, z_i_j) vectors of an SP plot into (points, n, n).

    ports picks and orders a subset (numbered from 1), for a run that holds
    several separate networks; by default every port of the plot is taken.
    """
    pattern = re.compile(rf"{kind.lower()}_(\d+)_(\d+)$")
    entries = {}
    for name in plot.variables:
        match = pattern.match(name)
        if match:
            entries[int(match.group(1)), int(match.group(2))] = plot.get(name)
    if not entries:
        raise SpiceOutputError(f"{plot.source}: plot '{plot.name}' has no {kind}_i_j vectors")

    if ports is None:
        ports = range(1, max(max(key) for key in entries) + 1)
    ports = list(ports)
    matrix = np.zeros((plot.points, len(ports), len(ports)), dtype=complex)
    for row, i in enumerate(ports):
        for column, j in enumerate(ports):
            if (i, j) not in entries:
                raise SpiceOutputError(f"{plot.source}: plot '{plot.name}' lacks {kind}_{i}_{j}")
            matrix[:, row, column] = entries[i, j]
    return matrix


_MEASURE_LINE = re.compile(r"\s*([A-Za-z_][\w.#\[\]()-]*)\s*=\s*(\S+)")
_FAILED_LINE = re.compile(r"\s*meas\w*\s+\w+\s+(\S+)\s.*\bfailed", re.IGNORECASE)
_ERROR_LINE = re.compile(r"\s*Error:\s*measure\s+(\S+)", re.IGNORECASE)


def read_meas(log_path, names):
    """The values of the named measures ("name = value" lines) of an ngspice log.

    A name that any line of the log reports as failed raises, even when an
    earlier run left a value, because ngspice keeps the old value of a failed
    measure. Where a name is printed more than once the last value is taken.
    """
    log_path = Path(log_path)
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise SpiceOutputError(f"{log_path}: cannot read log ({error.strerror})") from error

    wanted = {name.lower(): name for name in names}
    found, failed = {}, set()
    for line in text.splitlines():
        for pattern in (_FAILED_LINE, _ERROR_LINE):
            match = pattern.match(line)
            if match and match.group(1).lower() in wanted:
                failed.add(match.group(1).lower())
        match = _MEASURE_LINE.match(line)
        if match and match.group(1).lower() in wanted:
            found[match.group(1).lower()] = match.group(2)

    values = {}
    for key, name in wanted.items():
        if key in failed:
            raise SpiceOutputError(f"{log_path}: measure '{name}' failed")
        if key not in found:
            raise SpiceOutputError(f"{log_path}: no value for '{name}'")
        try:
            value = float(found[key])
        except ValueError as error:
            raise SpiceOutputError(f"{log_path}: cannot read '{name} = {found[key]}'") from error
        if not np.isfinite(value):
            raise SpiceOutputError(f"{log_path}: '{name}' is {found[key]}")
        values[name] = value
    return values
