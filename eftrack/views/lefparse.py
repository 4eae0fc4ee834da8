"""A strict LEF reader: blocks, statements and numbers, with the line of every fault."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path


class LefParseError(Exception):
    pass


@dataclass
class Statement:
    words: list
    line: int

    @property
    def keyword(self):
        return self.words[0].upper()


@dataclass
class Block:
    keyword: str
    name: str
    line: int
    header: list = field(default_factory=list)
    items: list = field(default_factory=list)

    def blocks(self, keyword):
        return [item for item in self.items if isinstance(item, Block) and item.keyword == keyword]

    def statements(self, keyword):
        return [item for item in self.items if isinstance(item, Statement) and item.keyword == keyword]

    def one(self, keyword, path):
        """The words after the keyword of the block's only statement of that keyword."""
        found = self.statements(keyword)
        if len(found) != 1:
            raise LefParseError(f"{path}: {self.describe()} has {len(found)} {keyword} statements, not one")
        return found[0].words[1:]

    def describe(self):
        if self.keyword == "LIBRARY":
            return "the file"
        return f"{self.keyword} {self.name} (line {self.line})" if self.name else f"{self.keyword} (line {self.line})"


# Blocks that each kind of block may open. A named block closes with END and its name, a keyword block with
# END and its keyword, a plain block with END alone.
OPENERS = {
    "LIBRARY": {"SITE": "named", "MACRO": "named", "LAYER": "named", "VIA": "named", "VIARULE": "named",
                "NONDEFAULTRULE": "named", "UNITS": "keyword", "PROPERTYDEFINITIONS": "keyword"},
    "MACRO": {"PIN": "named", "OBS": "plain"},
    "PIN": {"PORT": "plain"},
}
TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+|"')
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _tokens(text, path):
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            token = match.group()
            if token.startswith("#"):
                break
            if token == '"':
                raise LefParseError(f"{path}: line {number} has an unterminated string")
            yield token, number


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LefParseError(f"LEF file is missing: {path}")
    return parse(path.read_text(errors="replace"), path)


def parse(text, path):
    """The LEF text as nested blocks and statements; path names it in messages."""
    tokens = list(_tokens(text, path))
    root = Block("LIBRARY", "", 1)
    stack = [(root, None)]
    position = 0
    while position < len(tokens):
        block, closer = stack[-1]
        word, line = tokens[position]
        keyword = word.upper()

        # end of a block, or of the library
        if keyword == "END":
            following = tokens[position + 1][0] if position + 1 < len(tokens) else None
            if block is root:
                if following is None or following.upper() != "LIBRARY":
                    raise LefParseError(f"{path}: line {line} has an END with no open block")
                if position + 2 != len(tokens):
                    raise LefParseError(f"{path}: text follows END LIBRARY (line {line})")
                return root
            if closer is None:
                if following is not None and tokens[position + 1][1] == line:
                    raise LefParseError(f"{path}: line {line} ends {block.describe()} with END {following}, "
                                           f"where END stands alone")
                stack.pop()
                position += 1
                continue
            closes = following is not None and tokens[position + 1][1] == line and \
                (following == closer or following.upper() == closer == block.keyword)
            if not closes:
                raise LefParseError(f"{path}: line {line} ends {block.describe()} without END {closer}")
            stack.pop()
            position += 2
            continue

        # a nested block, its header on the opening line
        kind = OPENERS.get(block.keyword, {}).get(keyword)
        if kind is not None:
            header = [word]
            position += 1
            while position < len(tokens) and tokens[position][1] == line and tokens[position][0] != ";":
                header.append(tokens[position][0])
                position += 1
            if kind == "named" and len(header) < 2:
                raise LefParseError(f"{path}: {keyword} on line {line} has no name")
            name = header[1] if kind == "named" else ""
            child = Block(keyword, name, line, header[2:])
            block.items.append(child)
            stack.append((child, {"named": name, "keyword": keyword, "plain": None}[kind]))
            continue

        # a statement, up to its semicolon
        words = []
        while position < len(tokens) and tokens[position][0] != ";":
            if tokens[position][0].upper() == "END":
                raise LefParseError(f"{path}: the statement on line {line} ({' '.join(words[:4])} ...) "
                                       f"has no semicolon before END on line {tokens[position][1]}")
            words.append(tokens[position][0])
            position += 1
        if position == len(tokens):
            raise LefParseError(f"{path}: the statement on line {line} has no semicolon")
        block.items.append(Statement(words, line))
        position += 1

    if len(stack) > 1:
        raise LefParseError(f"{path}: {stack[-1][0].describe()} has no END")
    return root


def number(word, path, where):
    if not NUMBER.fullmatch(word):
        raise LefParseError(f"{path}: {where} has '{word}' where a number belongs")
    return Decimal(word)


def numbers(words, count, path, where):
    if len(words) != count:
        raise LefParseError(f"{path}: {where} has {len(words)} values where {count} belong "
                               f"({' '.join(words) or 'none'})")
    return [number(word, path, where) for word in words]


def size(block, path):
    words = block.one("SIZE", path)
    if len(words) != 3 or words[1].upper() != "BY":
        raise LefParseError(f"{path}: {block.describe()} has SIZE {' '.join(words)}, not 'SIZE width BY height'")
    return number(words[0], path, block.describe()), number(words[2], path, block.describe())
