# ------------------------------------------------------------------------------------------------------------------
# raw.py   ngspice raw files, read and write
# ------------------------------------------------------------------------------------------------------------------
"""ngspice raw files: read (ascii and binary, real data) and write (used by the tests).

A raw file holds one or more plots, each a text header and then its data, as ngspice's
src/frontend/rawfile.c writes them:

    Title: <deck title>              optional, as are Date:, Command:, Option:
    Plotname: <analysis>             e.g. Transient Analysis
    Flags: real                      real data only; "padded"/"unpadded" may follow
    No. Variables: <n_vars>
    No. Points: <n_points>
    Variables:
            0       time    time     index, name, kind (then optional min=, max=, ... fields)
            1       v(out)  voltage
    Binary:                          n_points x n_vars float64, point by point, little-endian
or
    Values:                          for each point: " <index>\t<value>" then one "\t<value>" a line

Every failure (missing file, truncated data, a header that does not parse, a missing vector, complex data)
raises RawError: a measurement that cannot read its input must fail, never return zeros.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

__all__ = ["RawError", "RawPlot", "read_plots", "read_raw", "write_raw"]

_BYTES_PER_VALUE = 8  # float64
_NOT_BLANK = re.compile(rb"\S")


# ---- plot --------------------------------------------------------------------------------------------------------
class RawError(ValueError):
    """A raw file or one of its vectors that cannot be read as asked."""


@dataclass(frozen=True)
class RawPlot:
    """One plot of a raw file: the scale (time for a transient) and the named vectors."""

    path: str
    title: str
    plotname: str
    names: tuple[str, ...]
    kinds: tuple[str, ...]
    values: np.ndarray  # shape (n_vars, n_points); row 0 is the scale

    @property
    def n_points(self) -> int:
        return int(self.values.shape[1])

    @property
    def scale(self) -> np.ndarray:
        return self.values[0]

    @property
    def time(self) -> np.ndarray:
        """The time vector in seconds; refuses a plot whose scale is not time."""
        if self.kinds[0] != "time":
            raise RawError(f"{self.path}: plot '{self.plotname}' has scale '{self.names[0]}' "
                           f"of kind '{self.kinds[0]}', not time")
        return self.values[0]

    @cached_property
    def _where(self) -> dict:
        return {n: i for i, n in enumerate(self.names)}

    def _index(self, name: str) -> int:
        if name in self._where:
            return self._where[name]
        folded = [i for i, n in enumerate(self.names) if n.lower() == name.lower()]
        if len(folded) == 1:  # ngspice lowers node names: V(OUT) is stored as v(out)
            return folded[0]
        raise RawError(f"{self.path}: no vector '{name}' in plot '{self.plotname}' "
                       f"(it holds {', '.join(self.names)})")

    def vector(self, name: str) -> np.ndarray:
        """The named vector (exact name, or the one name equal to it ignoring case)."""
        return self.values[self._index(name)]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vector(name)

    def __contains__(self, name: object) -> bool:
        if not isinstance(name, str):
            return False
        try:
            self._index(name)
        except RawError:
            return False
        return True


# ---- reading -----------------------------------------------------------------------------------------------------
def _lines(data: bytes, pos: int):
    """Yield (line text without its newline, position after it) from pos on."""
    while pos < len(data):
        end = data.find(b"\n", pos)
        nxt = len(data) if end < 0 else end + 1
        line = data[pos:nxt].rstrip(b"\r\n")
        yield line.decode("latin-1"), nxt
        pos = nxt


def _count(path: str, key: str, text: str) -> int:
    try:
        value = int(text.strip())
    except ValueError:
        raise RawError(f"{path}: '{key}:' holds '{text.strip()}', not a count") from None
    if value < 0:
        raise RawError(f"{path}: '{key}:' is negative ({value})")
    return value


def _read_header(path: str, data: bytes, pos: int):
    """Parse one plot header from pos; returns (fields, names, kinds, data format, position after it)."""
    fields: dict[str, object] = {"title": "", "plotname": None, "flags": None, "n_vars": None, "n_points": None}
    names: list[str] = []
    seen: set[str] = set()
    kinds: list[str] = []
    lines = _lines(data, pos)
    for line, nxt in lines:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped in ("Binary:", "Values:"):
            if fields["plotname"] is None or fields["flags"] is None:
                raise RawError(f"{path}: data section before 'Plotname:' and 'Flags:'")
            if fields["n_vars"] is None or fields["n_points"] is None:
                raise RawError(f"{path}: data section before 'No. Variables:' and 'No. Points:'")
            if len(names) != fields["n_vars"]:
                raise RawError(f"{path}: header lists {len(names)} variables, 'No. Variables:' says "
                               f"{fields['n_vars']}")
            return fields, names, kinds, stripped[:-1].lower(), nxt
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: header line does not parse: {line[:60]!r}")
        key = key.strip().lower()
        if key == "title":
            fields["title"] = value.strip()
        elif key in ("date", "command", "option"):
            pass
        elif key == "plotname":
            fields["plotname"] = value.strip()
        elif key == "flags":
            flags = value.lower().split()
            if "complex" in flags:
                raise RawError(f"{path}: complex data (Flags: {value.strip()}); only real plots are read")
            unknown = [f for f in flags if f not in ("real", "padded", "unpadded")]
            if "real" not in flags or unknown:
                raise RawError(f"{path}: 'Flags:{value}' does not parse (real data expected)")
            fields["flags"] = flags
        elif key == "no. variables":
            fields["n_vars"] = _count(path, "No. Variables", value)
        elif key == "no. points":
            fields["n_points"] = _count(path, "No. Points", value)
        elif key == "dimensions":
            raise RawError(f"{path}: multi-dimensional plot (Dimensions:{value}) is not read")
        elif key == "variables":
            if fields["n_vars"] is None:
                raise RawError(f"{path}: 'Variables:' before 'No. Variables:'")
            first = value.strip()
            pending = [first] if first else []  # the first variable may share the "Variables:" line
            while len(pending) < fields["n_vars"]:
                try:
                    pending.append(next(lines)[0])
                except StopIteration:
                    raise RawError(f"{path}: truncated in the variable list") from None
            for var_line in pending:
                parts = var_line.split()
                if len(parts) < 3 or parts[0] != str(len(names)):
                    raise RawError(f"{path}: variable line {len(names)} does not parse: {var_line[:60]!r}")
                if parts[1] in seen:
                    raise RawError(f"{path}: vector '{parts[1]}' listed twice")
                seen.add(parts[1])
                names.append(parts[1])
                kinds.append(parts[2].lower())
        else:
            raise RawError(f"{path}: unknown header line: {line[:60]!r}")
    raise RawError(f"{path}: truncated header (no 'Binary:' or 'Values:' section)")


def _read_binary(path: str, data: bytes, pos: int, n_vars: int, n_points: int):
    need = n_vars * n_points * _BYTES_PER_VALUE
    if len(data) - pos < need:
        raise RawError(f"{path}: truncated binary data: {len(data) - pos} bytes for {n_points} points of "
                       f"{n_vars} vectors ({need} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=n_vars * n_points, offset=pos)
    return values.reshape(n_points, n_vars).T.copy(), pos + need


def _read_ascii(path: str, data: bytes, pos: int, n_vars: int, n_points: int):
    # values up to the next plot's header (a line starting with a letter) or the end
    end = pos
    tokens: list[bytes] = []
    for line, nxt in _lines(data, pos):
        if line[:1].isalpha():
            break
        tokens.extend(line.encode("latin-1").split())
        end = nxt
    per_point = n_vars + 1
    if len(tokens) < n_points * per_point:
        raise RawError(f"{path}: truncated ascii data: {len(tokens)} fields for {n_points} points of "
                       f"{n_vars} vectors ({n_points * per_point} fields)")
    if len(tokens) > n_points * per_point:
        raise RawError(f"{path}: ascii data holds {len(tokens)} fields, more than {n_points} points of "
                       f"{n_vars} vectors")
    table = np.array(tokens).reshape(n_points, per_point)  # byte strings; numpy parses them
    try:
        index = table[:, 0].astype(np.int64)
        values = table[:, 1:].astype(np.float64)
    except ValueError as err:
        raise RawError(f"{path}: ascii data does not parse ({err})") from None
    if not np.array_equal(index, np.arange(n_points)):
        bad = int(np.flatnonzero(index != np.arange(n_points))[0])
        raise RawError(f"{path}: ascii point {bad} is numbered {index[bad]}")
    return values.reshape(n_points, n_vars).T.copy(), end


def read_plots(path: str | Path) -> list[RawPlot]:
    """Every plot of an ngspice raw file, in file order."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as err:
        raise RawError(f"{path}: cannot read raw file ({err.strerror})") from None
    plots: list[RawPlot] = []
    pos = 0
    while (start := _NOT_BLANK.search(data, pos)) is not None:
        pos = start.start()
        fields, names, kinds, fmt, pos = _read_header(path, data, pos)
        n_vars, n_points = int(fields["n_vars"]), int(fields["n_points"])
        if n_vars < 1 or n_points < 1:
            raise RawError(f"{path}: plot '{fields['plotname']}' holds {n_vars} vectors of {n_points} points")
        reader = _read_binary if fmt == "binary" else _read_ascii
        values, pos = reader(path, data, pos, n_vars, n_points)
        plots.append(RawPlot(path=path, title=str(fields["title"]), plotname=str(fields["plotname"]),
                             names=tuple(names), kinds=tuple(kinds), values=values))
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_raw(path: str | Path, plot: int | str | None = None) -> RawPlot:
    """One plot of a raw file: the only one, or the one given by index or by its (unique) plot name."""
    plots = read_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise RawError(f"{path}: holds {len(plots)} plots ({', '.join(p.plotname for p in plots)}); "
                           f"name the one to read")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawError(f"{path}: no plot {plot} (it holds {len(plots)})")
        return plots[plot]
    named = [p for p in plots if p.plotname.lower() == plot.lower()]
    if len(named) != 1:
        raise RawError(f"{path}: {len(named)} plots named '{plot}' (it holds "
                       f"{', '.join(p.plotname for p in plots)})")
    return named[0]


# ---- writing -----------------------------------------------------------------------------------------------------
def _kind(name: str) -> str:
    low = name.lower()
    if low == "time":
        return "time"
    if low.startswith("v("):
        return "voltage"
    if low.startswith("i("):
        return "current"
    raise ValueError(f"give the kind of vector '{name}' (time, voltage, current)")


def write_raw(path: str | Path, vectors: Mapping[str, Sequence[float]], *, binary: bool = False,
              title: str = "", plotname: str = "Transient Analysis", date: str = "",
              kinds: Mapping[str, str] | None = None) -> None:
    """Write one real plot as ngspice does; the first vector is the scale. For the tests' known inputs."""
    if not vectors:
        raise ValueError("no vectors to write")
    names = list(vectors)
    columns = [np.asarray(vectors[n], dtype=float) for n in names]
    n_points = len(columns[0])
    if n_points < 1 or any(c.ndim != 1 or len(c) != n_points for c in columns):
        raise ValueError("vectors must be one-dimensional, of one length, not empty")
    kinds = dict(kinds or {})
    head = [f"Title: {title}", f"Date: {date}", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n_points}", "Variables:"]
    head += [f"\t{i}\t{n}\t{kinds.get(n) or _kind(n)}" for i, n in enumerate(names)]
    table = np.column_stack(columns)
    with open(path, "wb") as out:
        if binary:
            out.write(("\n".join(head) + "\nBinary:\n").encode("ascii"))
            out.write(table.astype("<f8").tobytes())
        else:
            body = [" %d\t%s\n" % (k, "\n\t".join("%.16e" % x for x in row)) for k, row in enumerate(table)]
            out.write(("\n".join(head) + "\nValues:\n" + "\n".join(body) + "\n").encode("ascii"))
