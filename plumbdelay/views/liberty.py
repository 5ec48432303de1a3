# ------------------------------------------------------------------------------
# liberty.py   Liberty reader for the project's own files
# ------------------------------------------------------------------------------
"""Groups, simple and complex attributes of a Liberty file, as written by
plumbdelay.characterise. Expressions and defines are not read."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^*]+)|([(){}:;,]))')


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = self.find(kind, name)
        label = f"{kind} ({name})" if name else kind
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) holds {len(found)} groups {label}, not one")
        return found[0]

    def value(self, key: str) -> str:
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {key}")
        return self.attributes[key]


# ------------------------------------------------------------------------------
# Tokens
# ------------------------------------------------------------------------------

def tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\\\s*\n", " ", text)
    found, position = [], 0
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"garbled Liberty at line {line}: {text[position:position + 20].strip()!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


def unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


# ------------------------------------------------------------------------------
# Parse
# ------------------------------------------------------------------------------

def parse_statements(items: list[str], position: int, group: Group, top: bool) -> int:
    while position < len(items):
        token = items[position]
        if token == "}":
            if top:
                raise LibertyError("garbled Liberty, a '}' closes no group")
            return position + 1
        if token in "(){}:;,":
            raise LibertyError(f"garbled Liberty, '{token}' where a name should be")
        name = token
        after = items[position + 1] if position + 1 < len(items) else ""

        if after == ":":
            end = position + 2
            while end < len(items) and items[end] != ";":
                if items[end] in "{}":
                    raise LibertyError(f"garbled Liberty, attribute {name} has no ';'")
                end += 1
            if end >= len(items) or end == position + 2:
                raise LibertyError(f"garbled Liberty, attribute {name} has no value")
            group.attributes[name] = " ".join(unquote(item) for item in items[position + 2:end])
            position = end + 1
        elif after == "(":
            end = position + 2
            args = []
            while end < len(items) and items[end] != ")":
                if items[end] != ",":
                    if items[end] in "(){};:":
                        raise LibertyError(f"garbled Liberty, '{items[end]}' in the arguments of {name}")
                    args.append(unquote(items[end]))
                end += 1
            if end >= len(items):
                raise LibertyError(f"garbled Liberty, {name} ( has no ')'")
            follow = items[end + 1] if end + 1 < len(items) else ""
            if follow == "{":
                child = Group(kind=name, args=args)
                group.groups.append(child)
                position = parse_statements(items, end + 2, child, top=False)
            elif follow == ";":
                group.attributes.setdefault(name, []).append(args)
                position = end + 2
            else:
                raise LibertyError(f"garbled Liberty, {name} (...) is followed by {follow!r}")
        else:
            raise LibertyError(f"garbled Liberty, {name} is followed by {after!r}")
    if not top:
        raise LibertyError(f"garbled Liberty, group {group.kind} is not closed")
    return position


def parse(text: str) -> Group:
    items = tokens(text)
    root = Group(kind="", args=[])
    parse_statements(items, 0, root, top=True)
    libraries = root.find("library")
    if len(libraries) != 1 or len(root.groups) != 1 or root.attributes:
        raise LibertyError("a Liberty file holds exactly one library group")
    return libraries[0]


def read(path: Path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def numbers(text: str) -> list[float]:
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"garbled number list '{text}'")


def table(group: Group) -> tuple[list[float], list[float], np.ndarray]:
    """index_1, index_2 and values of a two-dimensional table."""
    try:
        first = numbers(" ".join(group.value("index_1")[0]))
        second = numbers(" ".join(group.value("index_2")[0]))
        rows = [numbers(row) for row in group.value("values")[0]]
    except (IndexError, TypeError):
        raise LibertyError(f"{group.kind}: garbled table")
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{group.kind}: {len(rows)} rows for {len(first)} by {len(second)} indices")
    return first, second, np.array(rows)


def grid_index(values: list[float], point: float, name: str) -> int:
    if point < values[0] * (1 - 1e-9) or point > values[-1] * (1 + 1e-9):
        raise LibertyError(f"{name} {point} lies past the table, {values[0]} to {values[-1]}")
    for index, value in enumerate(values):
        if abs(value - point) <= 1e-9 * max(abs(value), 1e-12):
            return index
    raise LibertyError(f"{name} {point} is no grid point of the table")


def entry(group: Group, transition: float, load: float) -> float:
    first, second, values = table(group)
    return float(values[grid_index(first, transition, "transition"), grid_index(second, load, "load")])
