"""ngspice raw files read through spicelib, real data only, binary or ASCII."""

import os
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException

FLAGS = {"real", "padded", "unpadded"}


class RawFileError(ValueError):
    pass


class MissingVectorError(RawFileError, KeyError):
    # KeyError would print the message in quotes
    def __str__(self):
        return self.args[0]


class RawPlot(Mapping):
    """One plot of a raw file: vectors by name, looked up case-insensitively."""

    def __init__(self, source, title, plotname, names, vectors):
        self.source = source
        self.title = title
        self.plotname = plotname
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


def record_path(raw, default_name):
    """The raw file a reader was given, or default_name in $SIGNOFF_DIR, where signoff runs it."""
    if raw:
        return raw
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set and no --raw file was given")
    return os.path.join(folder, default_name)


def read_raw(path):
    """Read an ngspice raw file and return its last plot."""
    return read_plots(path)[-1]


def read_plots(path):
    """Read every plot of an ngspice raw file, appended plots included."""
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: the file is empty")

    # headers, and the ASCII values, which spicelib reads at once
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except KeyError as error:
        raise RawFileError(f"{path}: malformed header, no '{error.args[0]}:' line") from None
    except SpiceReadException as error:
        # spicelib tells a cut ASCII block from other damage only in its message
        if "end of file encountered too early" in str(error):
            raise RawFileError(f"{path}: truncated, the values end before the header's points ({error})") from None
        raise RawFileError(f"{path}: {error}") from None
    except (ValueError, IndexError) as error:
        raise RawFileError(f"{path}: malformed header or values ({error})") from None

    # spicelib passes over a plot whose header was cut and a tail of under 20 bytes,
    # so we account for every byte before the binary blocks are read
    position = 0
    for number, plot in enumerate(raw.plots, 1):
        where = f"{path}: plot {number}"
        _check_header(plot, where)
        position = _plot_end(data, position, plot, where)
    rest = data[position:]
    if rest.strip():
        if not raw.plots:
            raise RawFileError(
                f"{path}: the header ends without a 'Binary:' or 'Values:' line (truncated or not a raw file)"
            )
        raise RawFileError(f"{path}: {len(rest)} bytes after plot {len(raw.plots)} are not a whole plot")

    plots = []
    for plot in raw.plots:
        names = plot.get_trace_names()
        plot.read_trace_data(names)
        # the trace's own data, since get_wave takes the absolute value of time
        vectors = [np.array(plot.get_trace(name).data, dtype=np.float64) for name in names]
        title = plot.get_raw_properties().get("Title", "")
        plots.append(RawPlot(str(path), title, plot.get_plot_name(), names, vectors))
    return plots


def _check_header(plot, where):
    flags = {flag.lower() for flag in plot.flags}
    if "complex" in flags:
        raise RawFileError(f"{where}: holds complex data ({plot.get_plot_name()}), but a real record is expected")
    if "real" not in flags or flags - FLAGS:
        raise RawFileError(f"{where}: malformed header, flags '{' '.join(plot.flags)}'")

    names = plot.get_trace_names()
    if len(names) != plot.nVariables:
        raise RawFileError(f"{where}: malformed header, {len(names)} of {plot.nVariables} variables listed")
    if len({name.lower() for name in names}) != len(names):
        raise RawFileError(f"{where}: malformed header, a vector name appears twice")
    listed = plot.header[plot.header.index("Variables:") + 1 : -1]
    for index, line in enumerate(listed):
        if line.split()[0] != str(index):
            raise RawFileError(f"{where}: malformed variable line '{line.strip()}' (expected index {index})")


def _plot_end(data, position, plot, where):
    position += len(data[position:]) - len(data[position:].lstrip())
    for _ in plot.header:
        position = data.index(b"\n", position) + 1

    if plot.raw_type == "binary:":
        size = plot.nPoints * plot.nVariables * 8
        available = len(data) - position
        if available < size:
            whole = available // (plot.nVariables * 8)
            raise RawFileError(
                f"{where}: truncated, the binary block holds {available} of {size} bytes "
                f"({whole} of {plot.nPoints} points)"
            )
        return position + size

    # ASCII values, one a line, with a blank line after each point
    values = plot.nPoints * plot.nVariables
    while values:
        if position >= len(data):
            raise RawFileError(f"{where}: truncated, {values} values missing")
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end + 1
        if data[position:end].strip():
            values -= 1
        position = end
    return position
