# Liberty reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\f]|\\\r?\n)+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?!/\*)[^\s(){}:;,"\\]+)
""", re.S | re.X)
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def attribute(self, name, source):
        values = self.simple.get(name, [])
        if len(values) > 1:
            raise LibertyError(f"{source}:{self.line}: {self.title} states {name} {len(values)} times")
        return values[0] if values else None

    def arguments(self, name, source):
        values = self.complex.get(name, [])
        if len(values) > 1:
            raise LibertyError(f"{source}:{self.line}: {self.title} states {name} {len(values)} times")
        return values[0] if values else None

    def all(self, *kinds):
        return [group for group in self.groups if group.kind in kinds]

    def walk(self):
        for group in self.groups:
            yield group
            yield from group.walk()


def tokens(text, source):
    found, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            what = "an unclosed comment" if text.startswith("/*", at) else "an unclosed string" if text[at] == '"' \
                else repr(text[at:at + 20])
            raise LibertyError(f"{source}:{line}: cannot read {what}")
        kind, word = match.lastgroup, match[0]
        if kind == "string":
            found.append(("string", re.sub(r"\\\r?\n", " ", word[1:-1]), line))
        elif kind in ("punct", "word"):
            found.append((kind if kind == "word" else word, word, line))
        line += word.count("\n")
        at = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ("end", "the end of the file", self.last_line())

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def take(self, *kinds):
        kind, word, line = self.peek()
        if kind not in kinds:
            wanted = " or ".join(repr(k) if k in "(){}:;," else f"a {k}" for k in kinds)
            raise LibertyError(f"{self.source}:{line}: expected {wanted}, found {word!r}")
        self.at += 1
        return word, line

    def optional(self, kind):
        if self.peek()[0] == kind:
            self.at += 1

    def arguments(self):
        values = []
        if self.peek()[0] == ")":
            self.at += 1
            return values
        while True:
            values.append(self.take("string", "word")[0])
            if self.take(",", ")")[0] == ")":
                return values

    def statement(self, parent):
        name, line = self.take("word")
        if not NAME.fullmatch(name):
            raise LibertyError(f"{self.source}:{line}: {name!r} is not a name")
        if self.take(":", "(")[0] == ":":
            value, _ = self.take("string", "word")
            self.optional(";")
            parent.simple.setdefault(name, []).append(value)
            return
        values = self.arguments()
        if self.peek()[0] == "{":
            self.at += 1
            group = Group(name, values, line)
            while self.peek()[0] != "}":
                if self.peek()[0] == "end":
                    raise LibertyError(f"{self.source}:{line}: {group.title} is not closed")
                self.statement(group)
            self.at += 1
            parent.groups.append(group)
        else:
            self.optional(";")
            parent.complex.setdefault(name, []).append(values)

    def file(self):
        top = Group("file", [], 1)
        while self.peek()[0] != "end":
            if self.peek()[0] == "}":
                raise LibertyError(f"{self.source}:{self.peek()[2]}: a '}}' closes no group")
            self.statement(top)
        return top


def parse(text, source="Liberty"):
    # Read any run of statements and groups; the file itself is the top group
    return Parser(text, source).file()


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path} ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path} is not text ({error.reason})") from error


def library_of(top, source):
    if top.simple or top.complex or [group.kind for group in top.groups] != ["library"]:
        raise LibertyError(f"{source}: expected one library group and nothing else")
    return top.groups[0]


def read_library(path):
    return library_of(parse(read_text(path), str(path)), str(path))


def numbers(texts, what, source):
    # Numbers of one or more quoted lists, such as an index or a table's values
    found = []
    for text in texts:
        for word in filter(None, (part.strip() for part in str(text).split(","))):
            try:
                value = float(word)
            except ValueError:
                raise LibertyError(f"{source}: {what} holds {word!r}, which is not a number") from None
            if not math.isfinite(value):
                raise LibertyError(f"{source}: {what} holds {word!r}")
            found.append(value)
    return found
