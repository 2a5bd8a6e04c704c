import re
from pathlib import Path

import numpy as np

SPACE = re.compile(rb"\s*")
HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags", "no. variables", "no. points"}


class RawError(Exception):
    pass


class Vectors(dict):
    """Vectors of one plot by lower-case name; a missing name raises RawError."""

    def __init__(self, items, source, plot):
        super().__init__(items)
        self.source = source
        self.plot = plot

    def __missing__(self, name):
        if name.lower() in self:
            return self[name.lower()]
        raise RawError(f"{self.source}: the {self.plot} plot has no vector {name}")


def plots(path):
    """Every plot of an ngspice raw file, binary or ascii, real data only."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read: {error.strerror}") from None
    found = []
    position = SPACE.match(data).end()
    while position < len(data):
        vectors, position = _plot(path, data, position)
        found.append(vectors)
        position = SPACE.match(data, position).end()
    if not found:
        raise RawError(f"{path}: empty file")
    return found


def read(path):
    """The vectors of the one transient plot of a raw file."""
    transient = [vectors for vectors in plots(path) if vectors.plot.lower() == "transient analysis"]
    if len(transient) != 1:
        raise RawError(f"{path}: {len(transient)} transient plots, expected one")
    return transient[0]


def _line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: truncated header")
    return data[position:end].decode("latin-1").strip(), end + 1


def _plot(path, data, position):
    header = {}
    while True:
        line, position = _line(path, data, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS | {"variables"}:
            raise RawError(f"{path}: unknown header line {line[:60]!r}")
        if key == "variables":
            break
        header[key] = value.strip()
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header["flags"].lower()
        plot = header["plotname"]
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: bad or missing header field {error}") from None
    if "complex" in flags or "real" not in flags:
        raise RawError(f"{path}: {plot} holds {flags} data, only real is read")
    if count < 1 or points < 1:
        raise RawError(f"{path}: {plot} has {count} vectors and {points} points")

    # variable table
    names = []
    for index in range(count):
        line, position = _line(path, data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"{path}: bad variable line {line[:60]!r}")
        names.append(fields[1].lower())
    line, position = _line(path, data, position)

    # values
    if line == "Binary:":
        size = 8 * count * points
        if len(data) - position < size:
            raise RawError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        table = np.frombuffer(data, "<f8", count * points, position).reshape(points, count)
        position += size
    elif line == "Values:":
        end = data.find(b"\nTitle:", position)
        end = len(data) if end < 0 else end + 1
        fields = data[position:end].split()
        if len(fields) != points * (count + 1):
            raise RawError(f"{path}: truncated or garbled, {len(fields)} of {points * (count + 1)} ascii fields")
        try:
            table = np.array(fields, float).reshape(points, count + 1)
        except ValueError as error:
            raise RawError(f"{path}: garbled ascii value: {error}") from None
        if np.any(table[:, 0] != np.arange(points)):
            raise RawError(f"{path}: ascii point indices out of order")
        table = table[:, 1:]
        position = end
    else:
        raise RawError(f"{path}: unknown header line {line[:60]!r}")
    return Vectors(zip(names, table.T.copy()), path, plot), position


def write(path, vectors, title="belpae"):
    """An ascii ngspice raw file of one transient plot; vectors by name, time first."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], float) for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name[0], 'voltage')}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
