"""Reader for ngspice raw files, binary or ASCII, real data only."""

import re
from collections.abc import Mapping
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class MissingVectorError(RawFileError, KeyError):
    # KeyError would print the message in quotes
    def __str__(self):
        return self.args[0]


class RawPlot(Mapping):
    """One plot of a raw file: vectors by name, looked up case-insensitively."""

    def __init__(self, source, header, names, vectors):
        self.source = source
        self.title = header.get("title", "")
        self.plotname = header.get("plotname", "")
        self.names = tuple(names)
        self._vectors = {name.lower(): vector for name, vector in zip(names, vectors)}

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            held = ", ".join(self.names)
            raise MissingVectorError(
                f"{self.source}: no vector '{name}' in the raw file (it holds {held})"
            ) from None

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)

    @property
    def points(self):
        return len(self._vectors[self.names[0].lower()])


def read_raw(path):
    """Read an ngspice raw file and return its last plot."""
    path = Path(path)
    data = path.read_bytes()
    return parse_raw(data, str(path))[-1]


def parse_raw(data, source="raw data"):
    """Parse every plot in the bytes of a raw file."""
    if not data.strip():
        raise RawFileError(f"{source}: the file is empty")

    plots = []
    position = 0
    while True:
        plot, position = _parse_plot(data, position, source, len(plots) + 1)
        plots.append(plot)

        # appended plots follow directly, anything else is damage
        rest = data[position:]
        if not rest.strip():
            return plots
        if not re.match(rb"\s*(title|plotname):", rest, re.IGNORECASE):
            raise RawFileError(
                f"{source}: {len(rest)} bytes after the data of plot {len(plots)} "
                "do not start a new plot"
            )
        position += len(rest) - len(rest.lstrip())


def _parse_plot(data, position, source, number):
    where = f"{source}: plot {number}"
    header = {}
    names = []
    variables_expected = None
    mode = None

    # header lines
    while mode is None:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(
                f"{where}: the header ends without a 'Binary:' or 'Values:' line "
                "(truncated or not a raw file)"
            )
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if variables_expected is not None and len(names) < variables_expected:
            names.append(_parse_variable(line, len(names), where))
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon:
            raise RawFileError(f"{where}: malformed header line '{line}'")

        if key in ("binary", "values"):
            mode = key
        elif key == "variables":
            if "no. variables" not in header:
                raise RawFileError(f"{where}: malformed header, 'Variables:' before 'No. Variables:'")
            variables_expected = _parse_count(header["no. variables"], "No. Variables", where)
            if value:
                names.append(_parse_variable(value, 0, where))
        else:
            header[key] = value

    # header checks
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{where}: malformed header, no '{key.title()}:' line")
    if variables_expected is None:
        raise RawFileError(f"{where}: malformed header, no 'Variables:' section")
    if len(names) < variables_expected:
        raise RawFileError(
            f"{where}: malformed header, {len(names)} of {variables_expected} variables listed"
        )
    if variables_expected < 1:
        raise RawFileError(f"{where}: malformed header, the plot has no variables")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(
            f"{where}: holds complex data ({header['plotname']}), "
            "but a real transient record is expected"
        )
    unknown = [flag for flag in flags if flag not in ("real", "padded", "unpadded")]
    if "real" not in flags or unknown:
        raise RawFileError(f"{where}: malformed header, flags '{header['flags']}'")

    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawFileError(f"{where}: malformed header, a vector name appears twice")

    points = _parse_count(header["no. points"], "No. Points", where)
    if points < 1:
        raise RawFileError(f"{where}: the header says the plot holds no points")

    if mode == "binary":
        table, position = _binary_block(data, position, points, len(names), where)
    else:
        table, position = _ascii_block(data, position, points, len(names), where)

    vectors = [np.array(table[:, column]) for column in range(len(names))]
    return RawPlot(source, header, names, vectors), position


def _parse_count(text, label, where):
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{where}: malformed header, '{label}: {text}'") from None


def _parse_variable(line, index, where):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(f"{where}: malformed variable line '{line.strip()}' (expected index {index})")
    return fields[1]


def _binary_block(data, position, points, variables, where):
    size = points * variables * 8
    available = len(data) - position
    if available < size:
        whole = available // (variables * 8)
        raise RawFileError(
            f"{where}: truncated, the binary block holds {available} of {size} bytes "
            f"({whole} of {points} points)"
        )
    table = np.frombuffer(data, dtype="<f8", count=points * variables, offset=position)
    return table.reshape(points, variables), position + size


def _ascii_block(data, position, points, variables, where):
    # the block runs to the next plot's title or to the end of the file
    following = re.compile(rb"^\s*(title|plotname):", re.IGNORECASE | re.MULTILINE)
    match = following.search(data, position)
    end = match.start() if match else len(data)
    tokens = data[position:end].split()

    width = variables + 1
    if len(tokens) < points * width:
        raise RawFileError(
            f"{where}: truncated, the values hold {len(tokens) // width} of {points} points"
        )
    if len(tokens) > points * width:
        raise RawFileError(
            f"{where}: malformed values, {len(tokens) - points * width} numbers "
            f"beyond the {points} points of the header"
        )

    grid = np.array(tokens).reshape(points, width)
    try:
        indices = grid[:, 0].astype(np.int64)
    except ValueError:
        indices = None
    if indices is None or not np.array_equal(indices, np.arange(points)):
        raise RawFileError(f"{where}: malformed values, the points are not numbered 0 to {points - 1}")

    try:
        table = grid[:, 1:].astype(np.float64)
    except ValueError:
        bad = next(text for text in grid[:, 1:].ravel() if not _is_number(text))
        raise RawFileError(f"{where}: malformed value '{bad.decode('latin-1')}'") from None
    return table, end


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
