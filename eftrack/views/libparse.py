"""A strict reader of Liberty text, giving a tree of groups."""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SPACE = re.compile(r"(?:[ \t\r\n]|\\[ \t]*\r?\n)+")
COMMENT = re.compile(r"/\*.*?\*/", re.S)
STRING = re.compile(r'"(?:[^"\\\n]|\\[ \t]*\r?\n|\\[^\n])*"')
WORD = re.compile(r'(?:[^\s(){}:;,"\\/]|/(?!\*))+')
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
PUNCTUATION = "(){}:;,"


class LibertyReadError(Exception):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = self.path if line is None else f"{self.path}:{line}"
        super().__init__(f"{where}: {message}")


@dataclass
class Group:
    kind: str
    name: str | None
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    args: list = field(default_factory=list)
    path: str = ""
    line: int = 0
    lines: dict = field(default_factory=dict, repr=False)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        return None

    def complex_values(self, name):
        return [args for key, args in self.complex if key == name]


@dataclass
class Token:
    kind: str
    text: str
    line: int


def _tokens(text, path):
    breaks = [match.start() for match in re.finditer("\n", text)]
    position = 0
    tokens = []
    while position < len(text):
        line = bisect.bisect_right(breaks, position - 1) + 1
        match = SPACE.match(text, position)
        if match:
            position = match.end()
            continue
        if text.startswith("/*", position):
            match = COMMENT.match(text, position)
            if not match:
                raise LibertyReadError(path, line, "comment is not closed")
            position = match.end()
            continue
        character = text[position]
        if character == '"':
            match = STRING.match(text, position)
            if not match:
                raise LibertyReadError(path, line, "string is not closed on its line")
            tokens.append(Token("string", CONTINUATION.sub("", match.group()[1:-1]), line))
            position = match.end()
        elif character in PUNCTUATION:
            tokens.append(Token(character, character, line))
            position += 1
        else:
            match = WORD.match(text, position)
            if not match:
                raise LibertyReadError(path, line, f"cannot read {character!r}")
            tokens.append(Token("word", match.group(), line))
            position = match.end()
    return tokens


class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = str(path)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def last_line(self):
        return self.tokens[-1].line if self.tokens else 1

    def take(self, kinds, wanted):
        token = self.peek()
        if token is None:
            raise LibertyReadError(self.path, self.last_line(), f"file ends where {wanted} is expected")
        if token.kind not in kinds:
            raise LibertyReadError(self.path, token.line, f"expected {wanted}, found '{token.text}'")
        self.index += 1
        return token

    def statement(self, parent):
        head = self.take(("word",), "an attribute or group name")
        name = head.text
        token = self.take((":", "("), f"':' or '(' after {name}")

        if token.kind == ":":
            value = self.take(("word", "string"), f"a value for {name}")
            self.take((";",), f"';' after {name} : {value.text}")
            if name in parent.attributes:
                raise LibertyReadError(self.path, head.line, f"{name} is given twice in {parent.kind}")
            parent.attributes[name] = value.text
            parent.lines[name] = head.line
            return

        args = []
        if self.peek() is not None and self.peek().kind == ")":
            self.index += 1
        else:
            while True:
                args.append(self.take(("word", "string"), f"an argument of {name}").text)
                if self.take((",", ")"), f"',' or ')' in the arguments of {name}").kind == ")":
                    break
        token = self.take((";", "{"), f"';' after {name} (...)")

        if token.kind == ";":
            parent.complex.append((name, args))
            parent.lines.setdefault(name, head.line)
            return

        group = Group(name, args[0] if len(args) == 1 else (", ".join(args) if args else None),
                      args=args, path=self.path, line=head.line)
        while True:
            token = self.peek()
            if token is None:
                raise LibertyReadError(self.path, self.last_line(),
                                       f"group {name} opened at line {head.line} is not closed")
            if token.kind == "}":
                self.index += 1
                break
            self.statement(group)
        parent.groups.append(group)


def parse(text, path="<text>"):
    """The library group of Liberty text. The path only goes into error messages."""
    parser = _Parser(_tokens(text, path), path)
    first = parser.peek()
    if first is None:
        raise LibertyReadError(path, 1, "no library group (the file holds no statements)")
    if first.kind != "word" or first.text != "library":
        raise LibertyReadError(path, first.line, f"expected a library group, found '{first.text}'")
    top = Group("", None)
    parser.statement(top)
    if not top.groups:
        raise LibertyReadError(path, first.line, "library is not a group")
    extra = parser.peek()
    if extra is not None:
        raise LibertyReadError(path, extra.line, f"text after the library group: '{extra.text}'")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(path, None, "Liberty file is missing")
    raw = path.read_bytes()
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise LibertyReadError(path, raw[:error.start].count(b"\n") + 1, "text is not UTF-8") from None
    return parse(text, path)


def _numbers(text, group, what):
    numbers = []
    for item in text.split(","):
        try:
            number = float(item)
        except ValueError:
            raise LibertyReadError(group.path, group.lines.get(what, group.line),
                                   f"{group.kind}: cannot read '{item.strip()}' in {what}") from None
        if not math.isfinite(number):
            raise LibertyReadError(group.path, group.lines.get(what, group.line),
                                   f"{group.kind}: {what} holds '{item.strip()}'")
        numbers.append(number)
    return numbers


def _single(group, name, required):
    found = group.complex_values(name)
    if not found:
        if required:
            raise LibertyReadError(group.path, group.line, f"{group.kind} has no {name}")
        return None
    if len(found) > 1:
        raise LibertyReadError(group.path, group.lines[name], f"{group.kind} has {name} twice")
    return found[0]


def table(group):
    """index_1, index_2 and the rows of values of a table group.

    A one-dimensional table gives an empty index_2 and a single row.
    """
    index_1 = _single(group, "index_1", True)
    index_2 = _single(group, "index_2", False)
    values = _single(group, "values", True)
    for name, args in (("index_1", index_1), ("index_2", index_2)):
        if args is not None and len(args) != 1:
            raise LibertyReadError(group.path, group.lines[name], f"{group.kind}: {name} takes one list")
    index_1 = _numbers(index_1[0], group, "index_1")
    index_2 = _numbers(index_2[0], group, "index_2") if index_2 is not None else []
    rows = [_numbers(row, group, "values") for row in values]

    where = group.lines["values"]
    if index_2:
        if len(rows) != len(index_1):
            raise LibertyReadError(group.path, where,
                                   f"{group.kind}: {len(rows)} rows of values for {len(index_1)} in index_1")
        shape = len(index_2)
    else:
        if len(rows) != 1:
            raise LibertyReadError(group.path, where,
                                   f"{group.kind}: {len(rows)} rows of values without index_2")
        shape = len(index_1)
    for number, row in enumerate(rows):
        if len(row) != shape:
            raise LibertyReadError(group.path, where,
                                   f"{group.kind}: row {number} of values has {len(row)} entries, not {shape}")
    return index_1, index_2, rows
