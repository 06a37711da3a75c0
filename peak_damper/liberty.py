"""Small Liberty reader: groups, attributes and lookup tables."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|\\\r?\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+|\S', re.S)
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"

# Power templates name the slew input_transition_time.
SLEWS = (SLEW, "input_transition_time")
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    path: Path = None

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]


@dataclass
class Table:
    kind: str
    slews: list
    loads: list
    values: list

    def at(self, slew_index, load_index):
        return self.values[slew_index][load_index]


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


class Parser:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"{self.path}: no such Liberty file")
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyError(f"{self.path}: cannot read Liberty: {error}") from error
        self.tokens = []
        line, counted = 1, 0
        for match in TOKEN.finditer(text):
            line += text.count("\n", counted, match.start())
            counted = match.start()
            token = match.group()
            if token.startswith(("/*", "//", "\\")):
                continue
            if token == '"':
                raise self.error("string is never closed", line)
            self.tokens.append((token, line))
        self.position = 0

    def error(self, message, line=None):
        if line is None:
            line = self.tokens[max(self.position - 1, 0)][1] if self.tokens else 0
        return LibertyError(f"{self.path}:{line}: {message}")

    def peek(self, offset=0):
        at = self.position + offset
        return self.tokens[at] if at < len(self.tokens) else (None, None)

    def take(self, context):
        if self.position >= len(self.tokens):
            raise self.error(f"file ends inside {context}")
        self.position += 1
        return self.tokens[self.position - 1]

    def expect(self, wanted, context):
        token, line = self.take(context)
        if token != wanted:
            raise self.error(f"expected '{wanted}' in {context}, found '{token}'", line)

    def arguments(self, context):
        values = []
        self.expect("(", context)
        while True:
            token, line = self.take(context)
            if token == ")":
                return values
            if token == ",":
                continue
            if token in "{}:;(":
                raise self.error(f"unexpected '{token}' in the arguments of {context}", line)
            values.append(unquote(token))

    def statement(self, parent):
        token, line = self.take(f"group {parent.kind}")
        if token in "(){}:;,":
            raise self.error(f"unexpected '{token}' in group {parent.kind}", line)
        following, _ = self.peek()
        if following == ":":
            self.take(token)
            words = []
            while True:
                word, word_line = self.peek()
                if word is None or word == ";" or word == "}" or (words and word_line != line):
                    break
                if word in "(){:,":
                    raise self.error(f"unexpected '{word}' in attribute {token}", word_line)
                self.take(token)
                words.append(unquote(word))
            if self.peek()[0] == ";":
                self.take(token)
            if not words:
                raise self.error(f"attribute {token} has no value", line)
            parent.attributes[token] = " ".join(words)
            return
        if following != "(":
            raise self.error(f"'{token}' is neither an attribute nor a group", line)
        arguments = self.arguments(token)
        if self.peek()[0] == "{":
            self.take(token)
            group = Group(token, arguments, line)
            while self.peek()[0] != "}":
                self.statement(group)
            self.take(token)
            parent.groups.append(group)
            return
        if self.peek()[0] == ";":
            self.take(token)
        parent.complex.setdefault(token, []).append(arguments)

    def parse(self):
        root = Group("file", [], 0)
        while self.peek()[0] is not None:
            self.statement(root)
        libraries = root.children("library")
        if len(libraries) != 1:
            raise LibertyError(f"{self.path}: expected one library group, found {len(libraries)}")
        return libraries[0]


def read_liberty(path):
    library = Parser(path).parse()
    library.path = Path(path)
    return library


def cell(library, name):
    found = library.children("cell", name)
    if not found:
        raise LibertyError(f"{library.path}: no cell {name}")
    return found[0]


def pin(cell_group, name):
    found = cell_group.children("pin", name)
    if not found:
        raise LibertyError(f"cell {cell_group.name}: no pin {name}")
    return found[0]


def number(group, name, where):
    """A finite number that an attribute of the group holds."""
    if name not in group.attributes:
        raise LibertyError(f"{where}: no {name}")
    text = group.attributes[name]
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {name} {text!r} is not finite")
    return value


def numbers(text, context, line):
    try:
        values = [float(item) for item in text.replace("\\", " ").split(",")]
    except ValueError:
        raise LibertyError(f"line {line}: {context}: {text!r} is not a list of numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"line {line}: {context}: {text!r} holds a value that is not finite")
    return values


def lookup(library, timing, kind, templates=TEMPLATES):
    """Variables, indexes and rows of one table of a group, as written. A table over one variable is one row,
    and a scalar one value with no variable."""
    found = timing.children(kind)
    if not found:
        raise LibertyError(f"{library.path}:{timing.line}: {timing.kind} group has no {kind} table")
    group = found[0]
    context = f"{library.path}:{group.line}: {kind}"
    if group.name == "scalar":
        if "values" not in group.complex:
            raise LibertyError(f"{context}: no values")
        rows = [numbers(row, f"{kind} values", group.line) for row in group.complex["values"][0]]
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{context}: a scalar table holds one value, not {sum(map(len, rows))}")
        return [], [], rows
    matching = [template for template in library.groups if template.kind in templates and template.name == group.name]
    if not matching:
        raise LibertyError(f"{context}: no {' or '.join(templates)} {group.name}")
    template = matching[0]
    variables = [template.attributes[key] for key in ("variable_1", "variable_2") if key in template.attributes]
    if not variables:
        raise LibertyError(f"{context}: template {group.name} names no variable")

    indexes = []
    for key in ("index_1", "index_2")[:len(variables)]:
        source = group if key in group.complex else template
        if key not in source.complex or len(source.complex[key][0]) != 1:
            raise LibertyError(f"{context}: no {key}")
        indexes.append(numbers(source.complex[key][0][0], f"{kind} {key}", source.line))
    if "values" not in group.complex:
        raise LibertyError(f"{context}: no values")
    rows = [numbers(row, f"{kind} values", group.line) for row in group.complex["values"][0]]
    shape = [len(indexes[0]), len(indexes[1])] if len(indexes) == 2 else [1, len(indexes[0])]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        found_shape = f"{len(rows)} rows of {sorted({len(row) for row in rows})}"
        raise LibertyError(f"{context}: values are {found_shape}, not {shape[0]} by {shape[1]}")
    return variables, indexes, rows


def table(library, timing, kind):
    """One lookup table of a timing or internal_power group, indexed [slew][load]."""
    variables, indexes, rows = lookup(library, timing, kind)
    variables = [SLEW if variable in SLEWS else variable for variable in variables]
    if sorted(variables) != sorted([SLEW, LOAD]):
        raise LibertyError(f"{library.path}:{timing.children(kind)[0].line}: {kind}: "
                           f"template {timing.children(kind)[0].name} is not over {SLEW} and {LOAD}")
    if variables[0] == SLEW:
        return Table(kind, indexes[0], indexes[1], rows)
    columns = [list(column) for column in zip(*rows)]
    return Table(kind, indexes[1], indexes[0], columns)


def levels(when, pins, where):
    """{pin: 0 or 1} of a when condition that is a product of plain or negated pins, such as "!S0 & S1"."""
    body = when.strip()
    while body.startswith("(") and body.endswith(")"):
        body = body[1:-1].strip()
    found = {}
    for term in re.split(r"[&*]", body):
        term = term.strip()
        negated = term.startswith("!")
        name = term[1:].strip() if negated else term
        if name not in pins:
            raise LibertyError(f"{where}: when {when!r} names {name!r}, which is not one of {', '.join(pins)}")
        if name in found:
            raise LibertyError(f"{where}: when {when!r} names {name} twice")
        found[name] = 0 if negated else 1
    return found


def state_of(group, pins, where):
    """{pin: 0 or 1} of the when of a timing or internal_power group, which must set every one of pins."""
    named = ", ".join(pins)
    if "when" not in group.attributes:
        raise LibertyError(f"{where}: no when, though {named} select the timing")
    found = levels(group.attributes["when"], pins, where)
    if set(found) != set(pins):
        raise LibertyError(f"{where}: when {group.attributes['when']!r} does not set every one of {named}")
    return found


def states(pins):
    """Every product of the pins, by code, the first pin being the low bit."""
    return [{pin: code >> bit & 1 for bit, pin in enumerate(pins)} for code in range(2 ** len(pins))]


def when_of(state):
    return " & ".join(pin if level else f"!{pin}" for pin, level in state.items())
