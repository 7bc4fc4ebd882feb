"""ngspice raw file reader."""

import re

import numpy as np

__all__ = ["RawError", "Plot", "read", "base_name"]

# Header keys that ngspice writes, up to the data section.
_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables",
         "No. Points", "Dimensions", "Option")
_FLAG_WORDS = {"real", "padded", "unpadded", "forward", "log"}


class RawError(Exception):
    """The file is missing, truncated or does not follow the raw format."""


class Plot:
    """One plot: its header fields, variable names and types, and data.

    data has one row per point and one column per variable, in the order
    of the header's Variables section.
    """

    def __init__(self, path, header, names, types, data):
        self.path = path
        self.title = header.get("Title", "")
        self.plotname = header.get("Plotname", "")
        self.flags = header.get("Flags", "")
        self.names = names
        self.types = types
        self.data = data
        self._index = {}
        for i, name in enumerate(names):
            self._index.setdefault(name.lower(), i)

    def find(self, name):
        """Column index of the vector called name (any case), or None."""
        return self._index.get(name.lower())

    def column(self, name):
        """The vector called name (any case), or None if the plot lacks it."""
        i = self.find(name)
        return None if i is None else self.data[:, i]


def base_name(name):
    """Vector name without a v(...) wrapper, lower case.

    ngspice writes a `let` vector as its bare name (type notype) or, when
    the expression carries a voltage type, as v(name).
    """
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def read(path):
    """Read every plot in the raw file at path. Raises RawError."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as e:
        raise RawError(f"{path}: cannot read: {e.strerror}") from None
    if not blob:
        raise RawError(f"{path}: empty file")
    plots = []
    pos = 0
    while pos < len(blob):
        plot, pos = _read_plot(path, blob, pos)
        plots.append(plot)
        # Whitespace between or after plots is allowed.
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
    return plots


def _next_line(path, blob, pos):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawError(f"{path}: header ends before its data section")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _count(path, header, key):
    text = header.get(key)
    if text is None:
        raise RawError(f"{path}: header lacks '{key}:'")
    try:
        n = int(text.strip())
    except ValueError:
        raise RawError(f"{path}: garbled header: '{key}: {text.strip()}'") from None
    if n < 1:
        raise RawError(f"{path}: header gives {key} = {n}")
    return n


def _read_plot(path, blob, pos):
    header = {}
    names, types = [], []
    mode = None
    while mode is None:
        line, pos = _next_line(path, blob, pos)
        key, sep, value = line.partition(":")
        key = key.strip()
        if not sep:
            if not line.strip():
                continue
            raise RawError(f"{path}: garbled header line: {line!r}")
        if key in ("Binary", "Values"):
            mode = key
        elif key == "Variables":
            nvars = _count(path, header, "No. Variables")
            for i in range(nvars):
                vline, pos = _next_line(path, blob, pos)
                fields = vline.split()
                if len(fields) < 3 or fields[0] != str(i):
                    raise RawError(f"{path}: garbled variable line {i}: {vline!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif key in _KEYS:
            header[key] = value.strip()
        else:
            raise RawError(f"{path}: garbled header line: {line!r}")

    if "Title" not in header or "Plotname" not in header:
        raise RawError(f"{path}: header lacks Title or Plotname")
    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        raise RawError(f"{path}: complex data are not supported (Flags: complex)")
    if "real" not in flags or not set(flags) <= _FLAG_WORDS:
        raise RawError(f"{path}: garbled header: 'Flags: {header.get('Flags', '')}'")
    nvars = _count(path, header, "No. Variables")
    npoints = _count(path, header, "No. Points")
    if len(names) != nvars:
        raise RawError(f"{path}: header lacks its Variables section")

    if mode == "Binary":
        size = 8 * nvars * npoints
        chunk = blob[pos:pos + size]
        if len(chunk) < size:
            got = len(chunk) // (8 * nvars)
            raise RawError(f"{path}: truncated: header gives {npoints} points, "
                           f"file holds {got}")
        data = np.frombuffer(chunk, dtype="<f8").reshape(npoints, nvars).astype(float)
        pos += size
        rest = blob[pos:].lstrip()
        if rest and not rest.startswith(b"Title:"):
            raise RawError(f"{path}: {len(blob) - pos} bytes after the last point")
    else:
        data, pos = _read_values(path, blob, pos, nvars, npoints)
    return Plot(path, header, names, types, data), pos


_NEXT_PLOT = re.compile(rb"^Title:", re.MULTILINE)


def _read_values(path, blob, pos, nvars, npoints):
    m = _NEXT_PLOT.search(blob, pos)
    end = m.start() if m else len(blob)
    tokens = blob[pos:end].split()
    per = nvars + 1
    if len(tokens) < per * npoints:
        got = len(tokens) // per
        raise RawError(f"{path}: truncated: header gives {npoints} points, "
                       f"file holds {got}")
    if len(tokens) > per * npoints:
        raise RawError(f"{path}: more values than the header's {npoints} points")
    table = np.array(tokens, dtype=object).reshape(npoints, per)
    index = table[:, 0]
    expect = [str(i).encode() for i in range(npoints)]
    bad = np.nonzero(index != np.array(expect, dtype=object))[0]
    if bad.size:
        i = int(bad[0])
        label = index[i].decode("latin-1")
        raise RawError(f"{path}: garbled data: point {i} is numbered {label!r}")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        for i, row in enumerate(table[:, 1:]):
            for j, tok in enumerate(row):
                try:
                    float(tok)
                except ValueError:
                    raise RawError(f"{path}: unparseable value {tok.decode('latin-1')!r} "
                                   f"at point {i}, variable {j + 1}") from None
        raise
    return data, end
