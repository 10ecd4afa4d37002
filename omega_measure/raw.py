"""Reader for ngspice raw files."""

import numpy as np

from .errors import RawError

__all__ = ["Plot", "RawError", "read", "read_all", "read_last_plot"]


class Plot(dict):
    def __init__(self, vectors, title="", name="", flags=""):
        super().__init__(vectors)
        self.title = title
        self.name = name
        self.flags = flags


def read_all(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from error
    if not data.strip():
        raise RawError(f"{path}: empty file")

    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        if not data.startswith(b"Title:", position):
            if plots:
                raise RawError(f"{path}: bytes after the declared points of plot {len(plots)}")
            raise RawError(f"{path}: garbled header, no Title line")
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
        position = _skip_blank(data, position)
    return plots


def read(path):
    return read_all(path)[-1]


read_last_plot = read


def _skip_blank(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends without Binary: or Values:")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _integer(header, key, path):
    if key not in header:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        value = int(header[key])
    except ValueError:
        raise RawError(f"{path}: garbled '{key}' value {header[key]!r}") from None
    if value < 0:
        raise RawError(f"{path}: negative '{key}'")
    return value


def _read_plot(data, position, path):
    # header
    header = {}
    variables = []
    while True:
        line, position = _next_line(data, position, path)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _integer(header, "no. variables", path)
            for index in range(count):
                line, position = _next_line(data, position, path)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: garbled variable line {line[:60]!r}")
                variables.append((fields[1].lower(), fields[2].lower()))
            continue
        header[key] = value.strip()

    count = _integer(header, "no. variables", path)
    points = _integer(header, "no. points", path)
    if count == 0 or len(variables) != count:
        raise RawError(f"{path}: {count} variables declared, {len(variables)} listed")
    if points == 0:
        raise RawError(f"{path}: plot '{header.get('plotname', '')}' has no points")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1

    # data
    if key == "binary":
        record = 8 * width * count
        available = (len(data) - position) // record
        if available < points:
            raise RawError(f"{path}: {points} points declared, {available} in the file")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        values = values.reshape(points, count * width).astype(float)
        position += points * record
    else:
        end = data.find(b"\nTitle:", position)
        end = len(data) if end < 0 else end + 1
        tokens = data[position:end].replace(b",", b" ").split()
        per_point = 1 + width * count
        if len(tokens) != points * per_point:
            raise RawError(f"{path}: {points} points declared, {len(tokens) / per_point:.1f} in the file")
        try:
            table = np.array(tokens, dtype=float).reshape(points, per_point)
        except ValueError:
            raise RawError(f"{path}: garbled value in plot '{header.get('plotname', '')}'") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawError(f"{path}: point numbers out of order")
        values = table[:, 1:]
        position = end

    # vectors
    vectors = {}
    if complex_data:
        pairs = values.reshape(points, count, 2)
        columns = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        columns = values
    for index, (name, kind) in enumerate(variables):
        column = np.ascontiguousarray(columns[:, index])
        if index == 0 and complex_data and kind == "frequency" and not np.any(column.imag):
            column = np.ascontiguousarray(column.real)
        vectors[name] = column

    scale_name, scale_kind = variables[0]
    if scale_kind == "time":
        backward = np.flatnonzero(np.diff(vectors[scale_name].real) < 0)
        if backward.size:
            raise RawError(f"{path}: time decreases after point {backward[0]}")

    plot = Plot(vectors, header.get("title", ""), header.get("plotname", ""), header.get("flags", ""))
    return plot, position
