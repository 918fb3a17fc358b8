"""Timing tables of Liberty files, read for comparison and lookup only."""

import bisect
import dataclasses
import re

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

TOKEN = re.compile(
    r"""
    (?P<skip>[ \t\r\f]+|\\\r?\n)
    |(?P<newline>\n)
    |(?P<comment>/\*.*?\*/|//[^\n]*)
    |(?P<string>"(?:[^"\\\n]|\\.|\\\n)*")
    |(?P<punct>[(){}:;,])
    |(?P<word>[^\s(){}:;,"\\]+)
    """,
    re.S | re.X,
)


class LibertyError(Exception):
    pass


@dataclasses.dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: list = dataclasses.field(default_factory=list)
    groups: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def values_of(self, name):
        """Arguments of the first complex attribute of that name, or None."""
        for found, arguments, _ in self.complex:
            if found == name:
                return arguments
        return None


def _tokens(text, path):
    line, position, end = 1, 0, len(text)
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            yield "string", value[1:-1].replace("\\\r\n", "").replace("\\\n", ""), line
        elif kind in ("word", "punct"):
            yield kind, value, line
        line += value.count("\n")
        position = match.end()
    yield "end", "", line


class _Parser:
    def __init__(self, text, path, cells):
        self.path = path
        self.cells = cells
        self.stream = _tokens(text, path)
        self.current = next(self.stream)

    def fail(self, message, line=None):
        raise LibertyError(f"{self.path}:{line or self.current[2]}: {message}")

    def advance(self):
        token = self.current
        self.current = next(self.stream)
        return token

    def expect(self, value):
        if self.current[0] != "punct" or self.current[1] != value:
            self.fail(f"expected '{value}', found '{self.current[1] or 'end of file'}'")
        return self.advance()

    def library(self):
        if self.current[0] != "word":
            self.fail("the file does not start with a group")
        kind, _, line = self.advance()
        names = self.arguments()
        self.expect("{")
        group = Group(kind, names, line)
        self.body(group)
        while self.current[0] == "punct" and self.current[1] == ";":
            self.advance()
        if self.current[0] != "end":
            self.fail(f"text after the end of group {kind}")
        return group

    def arguments(self):
        self.expect("(")
        values = []
        while not (self.current[0] == "punct" and self.current[1] == ")"):
            kind, value, _ = self.current
            if kind in ("word", "string"):
                values.append(value)
            elif kind == "end":
                self.fail("end of file inside an argument list")
            elif not (kind == "punct" and value == ","):
                self.fail(f"'{value}' inside an argument list")
            self.advance()
        self.advance()
        return values

    def body(self, group):
        while True:
            kind, value, line = self.current
            if kind == "punct" and value == "}":
                self.advance()
                return
            if kind == "punct" and value == ";":
                self.advance()
                continue
            if kind == "end":
                self.fail(f"end of file inside group {group.kind} ({group.name}) opened on line {group.line}")
            if kind != "word":
                self.fail(f"'{value}' where an attribute or group was expected")
            self.advance()
            if self.current[1] == ":" and self.current[0] == "punct":
                self.advance()
                group.attributes[value] = self.simple_value(value)
            elif self.current[1] == "(" and self.current[0] == "punct":
                arguments = self.arguments()
                if self.current[0] == "punct" and self.current[1] == "{":
                    self.advance()
                    if value == "cell" and self.cells is not None and arguments[:1] and arguments[0] not in self.cells:
                        self.skip(value, line)
                        continue
                    child = Group(value, arguments, line)
                    self.body(child)
                    group.groups.append(child)
                else:
                    group.complex.append((value, arguments, line))
            else:
                self.fail(f"'{value}' is followed by '{self.current[1]}', not ':' or '('")

    def simple_value(self, name):
        words = []
        while not (self.current[0] == "punct" and self.current[1] in (";", "}")):
            kind, value, _ = self.current
            if kind == "end":
                self.fail(f"end of file in the value of {name}")
            if kind == "punct" and value in ("{", "(", ")", ":"):
                self.fail(f"'{value}' in the value of {name}")
            words.append(value)
            self.advance()
        if not words:
            self.fail(f"{name} has no value")
        return " ".join(words)

    def skip(self, kind, line):
        depth = 1
        while depth:
            token, value, _ = self.advance()
            if token == "end":
                self.fail(f"end of file inside group {kind} opened on line {line}")
            if token == "punct":
                depth += (value == "{") - (value == "}")


def parse(text, path="<text>", cells=None):
    """The top group of Liberty text. With cells, other cell groups are skipped unread."""
    return _Parser(text, path, None if cells is None else set(cells)).library()


def read_library(path, cells=None):
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    return parse(text, str(path), cells)


def unit_scale(text, base, where):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]*)\s*", text or "")
    symbol = match.group(2).lower() if match else ""
    if not match or not symbol.endswith(base) or symbol[: -len(base)] not in PREFIXES:
        raise LibertyError(f"{where}: '{text}' is not a unit of {base}")
    try:
        return float(match.group(1)) * PREFIXES[symbol[: -len(base)]]
    except ValueError:
        raise LibertyError(f"{where}: '{text}' is not a unit of {base}") from None


def _numbers(texts, where):
    values = []
    for text in texts:
        for word in re.split(r"[\s,]+", text.strip()):
            if not word:
                continue
            try:
                values.append(float(word))
            except ValueError:
                raise LibertyError(f"{where}: '{word}' is not a number") from None
    return values


def find_axis_index(axis, value):
    """OpenSTA's TableAxis::findAxisIndex: the lower end of the interval that holds value, the end intervals
    serving for values outside the axis."""
    last = len(axis) - 1
    if last == 0 or value <= axis[0]:
        return 0
    if value >= axis[last]:
        return last - 1
    return bisect.bisect_right(axis, value) - 1


def _linear(axis, value):
    index = find_axis_index(axis, value)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


@dataclasses.dataclass
class TimingTable:
    """One delay or transition table in seconds, on a slew axis (index_1, seconds) and a load axis (index_2,
    farads). An axis the table does not vary on is empty, and values then has one row or one column."""

    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    table: str
    index_1: list
    index_2: list
    values: list
    where: str = ""

    @property
    def output_edge(self):
        return "rise" if "rise" in self.table else "fall"

    def lookup(self, slew, load):
        """Bilinear interpolation by OpenSTA's rule (Table2::findValue), extrapolating linearly past the ends."""
        rows = [0, 0.0] if len(self.index_1) < 2 else list(_linear(self.index_1, slew))
        columns = [0, 0.0] if len(self.index_2) < 2 else list(_linear(self.index_2, load))
        i, dx1 = rows
        j, dx2 = columns
        value = self.values

        def at(a, b):
            return value[min(a, len(value) - 1)][min(b, len(value[0]) - 1)]

        return ((1 - dx1) * (1 - dx2) * at(i, j) + dx1 * (1 - dx2) * at(i + 1, j)
                + dx1 * dx2 * at(i + 1, j + 1) + (1 - dx1) * dx2 * at(i, j + 1))

    def covers(self, slew, load, tolerance=1e-6):
        """Whether the point lies inside both index ranges, within a relative tolerance for rounded index text."""
        for axis, value in ((self.index_1, slew), (self.index_2, load)):
            if axis and not axis[0] * (1 - tolerance) <= value <= axis[-1] * (1 + tolerance):
                return False
        return True


def _templates(library):
    found = {}
    for group in library.children("lu_table_template"):
        variables = [group.attributes.get(f"variable_{k}", "") for k in (1, 2, 3)]
        indices = [group.values_of(f"index_{k}") for k in (1, 2, 3)]
        found[group.name] = (variables, indices)
    return found


def _table(group, templates, time_scale, load_scale, where):
    variables, indices = templates.get(group.name, ([None, None, None], [None, None, None]))
    if group.name != "scalar" and group.name not in templates:
        raise LibertyError(f"{where}: table template '{group.name}' is not defined")
    own = [group.values_of(f"index_{k}") for k in (1, 2, 3)]
    if own[2] is not None or indices[2] is not None:
        raise LibertyError(f"{where}: three-axis tables are not read")
    axes = {}
    shape = []
    for k in (0, 1):
        text = own[k] if own[k] is not None else indices[k]
        if text is None:
            continue
        variable = variables[k]
        if variable in SLEW_VARIABLES:
            name, scale = "slew", time_scale
        elif variable in LOAD_VARIABLES:
            name, scale = "load", load_scale
        else:
            raise LibertyError(f"{where}: table axis variable '{variable}' is neither input slew nor load")
        axis = [value * scale for value in _numbers(text, where)]
        if not axis or any(b <= a for a, b in zip(axis, axis[1:])):
            raise LibertyError(f"{where}: index_{k + 1} is empty or does not rise")
        axes[name] = (k, axis)
        shape.append(len(axis))
    rows_text = group.values_of("values")
    if rows_text is None:
        raise LibertyError(f"{where}: table has no values")
    rows = [_numbers([text], where) for text in rows_text]
    if len(shape) == 2:
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            raise LibertyError(f"{where}: values are not {shape[0]} rows of {shape[1]}")
    else:
        flat = [value for row in rows for value in row]
        if len(flat) != (shape[0] if shape else 1):
            raise LibertyError(f"{where}: {len(flat)} values for an index of {shape[0] if shape else 1}")
        rows = [flat]
    values = [[value * time_scale for value in row] for row in rows]

    slews = axes.get("slew", (None, []))
    loads = axes.get("load", (None, []))
    if len(shape) == 2 and slews[0] == 1:
        values = [list(column) for column in zip(*values)]
    elif len(shape) == 1 and "slew" in axes:
        values = [[value] for value in values[0]]
    return slews[1], loads[1], values


def timing_tables(library, cells=None, path=""):
    """Every delay and transition table of the library's cells, or of the named cells. path names the file in
    messages."""
    where = f"{path}: library {library.name}" if path else f"library {library.name}"
    time_scale = unit_scale(library.attributes.get("time_unit"), "s", f"{where} time_unit")
    load_unit = library.values_of("capacitive_load_unit")
    if not load_unit or len(load_unit) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit is missing")
    load_scale = unit_scale(load_unit[0] + load_unit[1], "f", f"{where} capacitive_load_unit")
    templates = _templates(library)

    tables = []
    for cell in library.children("cell"):
        if cells is not None and cell.name not in cells:
            continue
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                related = timing.attributes.get("related_pin", "")
                for group in timing.groups:
                    if group.kind not in TABLE_NAMES:
                        continue
                    place = (f"{path}:{group.line}: " if path else "") + \
                        f"cell {cell.name} pin {pin.name} related_pin {related} {group.kind}"
                    slews, loads, values = _table(group, templates, time_scale, load_scale, place)
                    tables.append(TimingTable(
                        cell=cell.name, pin=pin.name, related_pin=related,
                        timing_sense=timing.attributes.get("timing_sense", ""),
                        timing_type=timing.attributes.get("timing_type", "combinational"),
                        when=timing.attributes.get("when", ""), table=group.kind,
                        index_1=slews, index_2=loads, values=values, where=place))
    return tables


def read_tables(path, cells=None):
    return timing_tables(read_library(path, cells), cells, str(path))
