# ----------------------------------------------------------------------------
# liberty.py    Liberty reader for tables and arcs
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import textfile
from characterise import Table

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class LibertyError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.children(kind) if group.names and group.names[0] == name]
        return found[0] if found else None


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse(text, source="Liberty"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    tokens = TOKEN.findall(text)
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(tokens) or tokens[position] != symbol:
            seen = tokens[position] if position < len(tokens) else "end of file"
            raise LibertyError(f"{source}: expected '{symbol}' but found '{seen}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                found.append(unquote(tokens[position]))
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        while position < len(tokens) and tokens[position] != "}":
            name = tokens[position]
            position += 1
            if position < len(tokens) and tokens[position] == ":":
                position += 1
                group.attributes[name] = unquote(tokens[position])
                position += 1
                expect(";")
            elif position < len(tokens) and tokens[position] == "(":
                values = arguments()
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    child = Group(name, values)
                    body(child)
                    expect("}")
                    group.groups.append(child)
                else:
                    expect(";")
                    group.complex.setdefault(name, []).append(values)
            else:
                raise LibertyError(f"{source}: cannot read statement at '{name}'")

    top = Group("file", [])
    body(top)
    if position != len(tokens):
        raise LibertyError(f"{source}: unbalanced '}}'")
    libraries = top.children("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(libraries)}")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.exists():
        raise LibertyError(f"Liberty file not found: {path}")
    try:
        text = textfile.read(path, "Liberty file")
    except textfile.TextFileError as error:
        raise LibertyError(str(error)) from None
    return parse(text, str(path))


def numbers(words, source):
    try:
        return [float(word) for text in words for word in text.split(",") if word.strip()]
    except ValueError as error:
        raise LibertyError(f"{source}: {error}") from None


def table(group, source="table"):
    """A two-index table group as a Table of floats."""
    try:
        slews = tuple(numbers(group.complex["index_1"][0], source))
        loads = tuple(numbers(group.complex["index_2"][0], source))
        flat = numbers(group.complex["values"][0], source)
    except KeyError as error:
        raise LibertyError(f"{source}: {group.kind} has no {error}") from None
    if len(flat) != len(slews) * len(loads):
        raise LibertyError(f"{source}: {group.kind} holds {len(flat)} values for a "
                           f"{len(slews)} by {len(loads)} grid")
    rows = [flat[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))]
    return Table(slews, loads, rows)


def timing_arcs(cell):
    """Each output's timing groups as (output, related pin, sense, when, group)."""
    arcs = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            arcs.append((pin.names[0], timing.attributes.get("related_pin"),
                         timing.attributes.get("timing_sense"), timing.attributes.get("when"), timing))
    return arcs
