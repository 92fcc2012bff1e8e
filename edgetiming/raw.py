# ------------------------------------------------------------------------------
# raw.py      ngspice raw file reader
# ------------------------------------------------------------------------------
"""Read the plots of an ngspice raw file, binary or ASCII."""

import numpy as np


class RawError(Exception):
    """A raw file that is missing, truncated or not understood."""


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"vector {name} is not in plot '{self.name}' "
                           f"(it has {', '.join(self.names[:6])}...)")
        return self.data[:, self.names.index(key)]


def _header_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawError("raw file ends inside its header")
    return blob[position:end].decode("ascii", "replace"), end + 1


def _read_plot(blob, position):
    fields = {}
    names = []
    while True:
        line, position = _header_line(blob, position)
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise RawError("raw header has no variable count")
            for _ in range(count):
                line, position = _header_line(blob, position)
                parts = line.split()
                if len(parts) < 3:
                    raise RawError(f"garbled variable line: {line!r}")
                names.append(parts[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if ":" not in line:
            raise RawError(f"garbled raw header line: {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()

    try:
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError("raw header has no point count")
    flags = fields.get("flags", "real").lower()
    if "complex" in flags:
        raise RawError("complex plots are not read by this reader")
    if not names:
        raise RawError("raw header lists no variables")
    width = len(names)

    if line.startswith("Binary:"):
        size = points * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawError(f"raw file is truncated: {len(chunk)} of {size} data bytes")
        data = np.frombuffer(chunk, dtype="<f8").reshape(points, width).copy()
        position += size
    else:
        data = np.empty((points, width))
        tokens = blob[position:].split()
        needed = points * (width + 1)
        if len(tokens) < needed:
            raise RawError(f"raw file is truncated: {len(tokens)} of {needed} values")
        try:
            for point in range(points):
                base = point * (width + 1)
                if int(tokens[base]) != point:
                    raise RawError(f"garbled value block at point {point}")
                data[point] = [float(token) for token in tokens[base + 1:base + 1 + width]]
        except ValueError as error:
            raise RawError(f"garbled value in raw file: {error}")
        position = len(blob)
    if not np.all(np.isfinite(data)):
        raise RawError("raw file holds values that are not finite")
    return Plot(fields.get("plotname", ""), flags, names, data), position


def read_raw(path):
    """Return the list of plots in an ngspice raw file."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error}")
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path} is not an ngspice raw file")
    plots = []
    position = 0
    while position < len(blob):
        if blob[position:].strip() == b"":
            break
        plot, position = _read_plot(blob, position)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def transient(path):
    """The last transient plot of a raw file, with a checked time axis."""
    plots = [plot for plot in read_raw(path) if plot.name.lower().startswith("transient")]
    if not plots:
        raise RawError(f"{path} holds no transient plot")
    plot = plots[-1]
    time = plot["time"]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time axis is empty or not increasing")
    return plot
