# Cell source parser

import re
from dataclasses import dataclass, field
from pathlib import Path

from .kit import RAILS

ROOT = Path(__file__).resolve().parent.parent
# none: no back end draws the cell yet; its comment gives the reason
BACK_ENDS = ("klayout", "lclayout", "none")
KINDS = ("tap", "fill")
ATTRIBUTES = ("comb", "keeper")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TOKEN = re.compile(r"\s*(?:(->)|([A-Za-z_][A-Za-z0-9_]*)|<([^<>]*)>|(.))")


class SourceError(Exception):
    def __init__(self, path, line, reason):
        super().__init__(f"{path}:{line}: {reason}")
        self.path, self.line, self.reason = str(path), line, reason


# Guard expressions

@dataclass(frozen=True)
class Literal:
    name: str
    negated: bool = False
    width: int | None = None

    def __str__(self):
        size = "" if self.width is None else f"<{self.width}>"
        return ("~" if self.negated else "") + self.name + size


@dataclass(frozen=True)
class Not:
    term: object

    def __str__(self):
        return f"~({self.term})"


@dataclass(frozen=True)
class And:
    terms: tuple

    def __str__(self):
        return " & ".join(f"({t})" if isinstance(t, Or) else str(t) for t in self.terms)


@dataclass(frozen=True)
class Or:
    terms: tuple

    def __str__(self):
        return " | ".join(str(t) for t in self.terms)


def signals_of(expr):
    if isinstance(expr, Literal):
        return [expr.name]
    if isinstance(expr, Not):
        return signals_of(expr.term)
    names = []
    for term in expr.terms:
        names += [n for n in signals_of(term) if n not in names]
    return names


def literals_of(expr):
    if isinstance(expr, Literal):
        return [expr]
    if isinstance(expr, Not):
        return literals_of(expr.term)
    return [lit for term in expr.terms for lit in literals_of(term)]


# Cells and rules

@dataclass
class Rule:
    node: str
    direction: str
    guard: object
    line: int
    attributes: dict = field(default_factory=dict)

    def __str__(self):
        return f"{self.guard} -> {self.node}{self.direction}"


@dataclass
class Cell:
    name: str
    path: str
    line: int
    kind: str = "logic"
    layout: str = ""
    layout_reason: str = ""
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    rules: list = field(default_factory=list)
    pin_lines: dict = field(default_factory=dict)

    @property
    def nodes(self):
        names = []
        for rule in self.rules:
            if rule.node not in names:
                names.append(rule.node)
        return names + [o for o in self.outputs if o not in names]

    @property
    def signals(self):
        return self.inputs + [n for n in self.nodes if n not in self.inputs]

    @property
    def source(self):
        return display_path(self.path)


def display_path(path):
    # Name the source by its place in the repository so that output does not depend on the caller's directory
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


# Guard parser

class _Guard:
    def __init__(self, text, path, line):
        self.path, self.line = path, line
        self.tokens = []
        for match in TOKEN.finditer(text):
            arrow, name, size, other = match.groups()
            if name:
                self.tokens.append(("name", name))
            elif size is not None:
                self.tokens.append(("size", size))
            else:
                self.tokens.append((arrow or other, arrow or other))
        self.tokens.append(("end", ""))
        self.position = 0

    def fail(self, reason):
        raise SourceError(self.path, self.line, reason)

    def peek(self):
        return self.tokens[self.position][0]

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def expression(self):
        terms = [self.conjunction()]
        while self.peek() == "|":
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else Or(tuple(terms))

    def conjunction(self):
        terms = [self.unary()]
        while self.peek() == "&":
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else And(tuple(terms))

    def unary(self):
        kind, text = self.take()
        if kind == "~":
            term = self.unary()
            if isinstance(term, Literal):
                return Literal(term.name, not term.negated, term.width)
            return Not(term)
        if kind == "(":
            inner = self.expression()
            if self.take()[0] != ")":
                self.fail("missing ')' in guard")
            return inner
        if kind != "name":
            self.fail(f"expected a signal in guard, found '{text or 'end of rule'}'")
        width = None
        if self.peek() == "size":
            width = self.width(self.take()[1])
        return Literal(text, False, width)

    def width(self, text):
        text = text.strip()
        try:
            value = float(text)
        except ValueError:
            self.fail(f"width <{text}> is not a number of units")
        if value != int(value):
            self.fail(f"width <{text}> is not a whole number of units")
        if value < 1:
            self.fail(f"width <{text}> is below one unit")
        return int(value)


def _attributes(text, path, line):
    attributes = {}
    for item in filter(None, (part.strip() for part in text.split(";"))):
        name, equals, value = (part.strip() for part in item.partition("="))
        if not equals or not NAME.fullmatch(name) or not value:
            raise SourceError(path, line, f"attribute '{item}' is not NAME=VALUE")
        if name not in ATTRIBUTES:
            raise SourceError(path, line, f"unknown attribute '{name}' (known: {', '.join(ATTRIBUTES)})")
        if value not in ("0", "1"):
            raise SourceError(path, line, f"attribute {name}={value} must be 0 or 1")
        if name in attributes:
            raise SourceError(path, line, f"attribute {name} given twice")
        attributes[name] = int(value)
    if not attributes:
        raise SourceError(path, line, "empty attribute list '[]'")
    return attributes


def _parse_rule(text, path, line):
    # peel the attribute list off the front
    attributes = {}
    if text.startswith("["):
        close = text.find("]")
        if close < 0:
            raise SourceError(path, line, f"attribute list is not closed in rule '{text}'")
        attributes = _attributes(text[1:close], path, line)
        text = text[close + 1:].strip()

    parser = _Guard(text, path, line)
    guard = parser.expression()
    if parser.take()[0] != "->":
        parser.fail(f"expected '->' in rule '{text}'")
    kind, node = parser.take()
    direction = parser.take()[0]
    if kind != "name" or direction not in ("+", "-") or parser.peek() != "end":
        parser.fail(f"expected 'NODE+' or 'NODE-' after '->' in rule '{text}'")
    if node in RAILS:
        parser.fail(f"rule drives rail {node}")
    return Rule(node, direction, guard, line, attributes)


# Cell parser

def _split_rules(line):
    # Split at semicolons outside brackets, because an attribute list separates its items with them too
    parts, depth, start = [], 0, 0
    for i, char in enumerate(line):
        depth += {"[": 1, "]": -1}.get(char, 0)
        if char == ";" and depth <= 0:
            parts.append(line[start:i])
            start = i + 1
    parts.append(line[start:])
    return [part.strip() for part in parts if part.strip()]


def _strip(text):
    for mark in ("#", "//"):
        text = text.split(mark, 1)[0]
    return text.strip()


def _comment(text):
    for mark in ("#", "//"):
        if mark in text:
            return text.split(mark, 1)[1].strip()
    return ""


def parse_text(text, path="<source>"):
    cell = None
    in_prs = prs_seen = False
    lines = text.splitlines()

    def fail(line, reason):
        raise SourceError(path, line, reason)

    for number, raw in enumerate(lines, 1):
        line = _strip(raw)
        if not line:
            continue

        # rules inside the prs block
        if in_prs:
            if line == "}":
                in_prs = False
                continue
            for part in _split_rules(line):
                cell.rules.append(_parse_rule(part, path, number))
            continue

        words = line.split()
        keyword, values = words[0], words[1:]
        if cell is None:
            if keyword != "cell" or len(values) != 1 or not NAME.fullmatch(values[0]):
                fail(number, "expected 'cell NAME' before anything else")
            cell = Cell(values[0], str(path), number)
            stem = Path(path).stem
            if Path(path).suffix == ".prs" and stem != cell.name:
                fail(number, f"cell {cell.name} is in a file named {stem}.prs")
            continue

        if keyword in ("input", "output"):
            if not values:
                fail(number, f"'{keyword}' names no signal")
            for name in values:
                if not NAME.fullmatch(name) or name in RAILS:
                    fail(number, f"'{name}' is not a usable pin name")
                if name in cell.pin_lines:
                    fail(number, f"pin {name} declared twice (first at line {cell.pin_lines[name]})")
                cell.pin_lines[name] = number
                (cell.inputs if keyword == "input" else cell.outputs).append(name)
        elif keyword == "layout":
            if len(values) != 1 or values[0] not in BACK_ENDS:
                fail(number, f"layout must be one of {', '.join(BACK_ENDS)}")
            if cell.layout:
                fail(number, "layout given twice")
            cell.layout = values[0]
            cell.layout_reason = _comment(raw)
            if cell.layout == "none" and not cell.layout_reason:
                fail(number, "layout none needs the reason in a comment")
        elif keyword == "kind":
            if len(values) != 1 or values[0] not in KINDS:
                fail(number, f"kind must be one of {', '.join(KINDS)}")
            cell.kind = values[0]
        elif keyword == "prs" or keyword.startswith("prs{"):
            if line.replace(" ", "") != "prs{":
                fail(number, "expected 'prs {' alone on its line")
            if prs_seen:
                fail(number, "second prs block")
            in_prs = prs_seen = True
        elif keyword == "cell":
            fail(number, "second cell in one source")
        else:
            fail(number, f"unknown statement '{keyword}'")

    # whole-cell rules
    last = max(len(lines), 1)
    if cell is None:
        fail(1, "empty source, expected 'cell NAME'")
    if in_prs:
        fail(last, "prs block is not closed")
    if not cell.layout:
        fail(cell.line, "no layout line (klayout or lclayout)")
    if cell.kind in KINDS:
        if cell.inputs or cell.outputs or prs_seen:
            fail(cell.line, f"a {cell.kind} cell has no pins and no prs block")
    elif not prs_seen:
        fail(cell.line, "no prs block")
    elif not cell.rules:
        fail(last, "prs block holds no rules")
    elif not cell.outputs:
        fail(cell.line, "no output declared")
    return cell


def parse_file(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SourceError(path, 0, f"cannot read source ({error.strerror})") from error
    return parse_text(text, path)
