import os
import re

import numpy as np


class RawFileError(ValueError):
    pass


KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags",
               "no. variables", "no. points", "dimensions"}
REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")
HEADER_LINE = re.compile(r"^[A-Za-z][A-Za-z. ]*:")
VARIABLE_LINE = re.compile(r"^\s+\d+\s+\S")


class Plot:
    def __init__(self, path, title, plotname, flags, names, columns):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = list(names)
        self._columns = columns
        self.scale = np.real(columns[0]).astype(float)

    @property
    def is_complex(self):
        return np.iscomplexobj(self._columns[0])

    def __len__(self):
        return self.scale.size

    def __contains__(self, name):
        return self._index(name) is not None

    def __getitem__(self, name):
        index = self._index(name)
        if index is None:
            raise KeyError(f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                           f"(vectors: {', '.join(self.names)})")
        return self._columns[index]

    def _index(self, name):
        wanted = name.lower()
        for index, candidate in enumerate(self.names):
            if candidate.lower() == wanted:
                return index
        return None

    def __repr__(self):
        return f"Plot({self.plotname!r}, {len(self.names)} vectors, {len(self)} points)"


def find(plots, plotname_prefix):
    prefix = plotname_prefix.lower()
    matches = [plot for plot in plots if plot.plotname.lower().startswith(prefix)]
    if len(matches) != 1:
        source = plots[0].path if plots else "no file"
        found = ", ".join(repr(plot.plotname) for plot in plots) or "none"
        raise RawFileError(f"{source}: {len(matches)} plots start with '{plotname_prefix}' "
                           f"(plots: {found})")
    return matches[0]


def read(path):
    name = os.fspath(path)
    try:
        with open(name, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise RawFileError(f"{name}: cannot read rawfile ({error.strerror})") from None

    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        plot, position = _read_plot(data, position, name)
        plots.append(plot)
        position = _skip_blank(data, position)

    if not plots:
        raise RawFileError(f"{name}: file holds no plot")
    return plots


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b" ", b"\t", b"\r", b"\n"):
        position += 1
    return position


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []

    # header lines up to the data section
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: header has no 'Values:' or 'Binary:' line")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        match = HEADER_LINE.match(line)
        if not match and not names and VARIABLE_LINE.match(line):
            raise RawFileError(f"{path}: variable list {_quote(line)} without a 'Variables:' line")
        if not match:
            raise RawFileError(f"{path}: unexpected line {_quote(line)} where a header line belongs")
        key = match.group(0)[:-1].strip().lower()
        value = line[match.end():].strip()

        if key == "variables":
            count = _header_int(header, "no. variables", path)
            if count < 1:
                raise RawFileError(f"{path}: 'No. Variables: {count}' must be at least 1")
            lines = [value] if value else []
            while len(lines) < count:
                if position >= len(data):
                    raise RawFileError(f"{path}: file ends inside the 'Variables:' list")
                line, position = _next_line(data, position)
                lines.append(line)
            names = [_variable_name(text, index, path) for index, text in enumerate(lines)]
        elif key in ("values", "binary"):
            data_format = key
            break
        elif key in HEADER_KEYS:
            header.setdefault(key, value)
        else:
            raise RawFileError(f"{path}: unknown header line {_quote(line)}")

    # header checks
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{path}: header misses the '{key.title()}:' line "
                               f"(plot '{header.get('plotname', '?')}')")
    if not names:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no 'Variables:' line")

    flags = header["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{path}: unknown flags '{' '.join(unknown)}' in plot '{header['plotname']}'")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: flags '{header['flags']}' must hold exactly one of real, complex")
    is_complex = "complex" in flags

    points = _header_int(header, "no. points", path)
    if points < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has {points} points")

    # data section
    reader = _binary_values if data_format == "binary" else _ascii_values
    values, position = reader(data, position, points, names, is_complex, path, header["plotname"])
    columns = [np.ascontiguousarray(values[:, index]) for index in range(len(names))]
    plot = Plot(path, header["title"], header["plotname"], header["flags"], names, columns)
    return plot, position


def _header_int(header, key, path):
    if key not in header:
        raise RawFileError(f"{path}: header misses the '{key.title()}:' line")
    text = header[key]
    try:
        return int(text)
    except ValueError:
        raise RawFileError(f"{path}: '{key.title()}: {text}' is not an integer") from None


def _variable_name(text, index, path):
    fields = text.split()
    if len(fields) < 3:
        raise RawFileError(f"{path}: variable line {_quote(text)} needs index, name and type")
    if fields[0] != str(index):
        raise RawFileError(f"{path}: variable line {_quote(text)} should have index {index}")
    return fields[1]


def _binary_values(data, position, points, names, is_complex, path, plotname):
    width = 2 if is_complex else 1
    per_point = len(names) * width * 8
    available = len(data) - position
    if available < points * per_point:
        raise RawFileError(f"{path}: plot '{plotname}' is truncated, 'No. Points: {points}' "
                           f"but the binary data holds {available // per_point} whole points "
                           f"({available} of {points * per_point} bytes)")

    numbers = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
    values = numbers.reshape(points, len(names) * width).copy()
    if is_complex:
        values = values.view(np.complex128)
    return values, position + points * per_point


def _ascii_values(data, position, points, names, is_complex, path, plotname):
    per_point = len(names) + 1
    needed = points * per_point
    tokens = []

    while len(tokens) < needed and position < len(data):
        line, after = _next_line(data, position)
        if HEADER_LINE.match(line.strip()):
            break
        tokens.extend(line.split())
        position = after

    if len(tokens) < needed:
        raise RawFileError(f"{path}: plot '{plotname}' is truncated, 'No. Points: {points}' "
                           f"but the data holds {len(tokens) // per_point} whole points")
    following = _next_line(data, _skip_blank(data, position))[0].split()
    if len(tokens) > needed or (following and following[0].isdigit()):
        raise RawFileError(f"{path}: plot '{plotname}' has values beyond 'No. Points: {points}'")

    values = np.empty((points, len(names)), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawFileError(f"{path}: plot '{plotname}' point {point} is labelled '{row[0]}'")
        for index, text in enumerate(row[1:]):
            values[point, index] = _number(text, is_complex, path, plotname, point, names[index])
    return values, position


def _number(text, is_complex, path, plotname, point, name):
    try:
        if is_complex:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        kind = "complex number 're,im'" if is_complex else "number"
        raise RawFileError(f"{path}: plot '{plotname}' point {point} vector '{name}': "
                           f"'{text}' is not a {kind}") from None


def _quote(line):
    return repr(line[:60] + ("..." if len(line) > 60 else ""))
