"""Writes device parameters into xschem schematics and the layout generators' inputs."""

import re
from pathlib import Path

from .design import DesignError

KIT_SYMBOLS = "sg13g2_pr/"


def _block(text, start):
    """End index (after the closing brace) of the brace block opening at start."""
    if text[start] != "{":
        raise DesignError(f"expected '{{' at offset {start}")
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise DesignError(f"unclosed '{{' at offset {start}")


_ATTRIBUTE = re.compile(r'\s*([A-Za-z_][\w]*)=("(?:[^"\\]|\\.)*"|\S*)')


def parse_attributes(body):
    """Ordered (key, value) pairs of an xschem attribute string."""
    pairs = []
    position = 0
    while position < len(body):
        if body[position:].strip() == "":
            break
        match = _ATTRIBUTE.match(body, position)
        if not match:
            raise DesignError(f"unparsed attribute text {body[position:position + 40]!r}")
        pairs.append((match.group(1), match.group(2)))
        position = match.end()
    return pairs


def instances(text):
    """Every component of a schematic as (symbol, attributes, span of the attribute block)."""
    found = []
    for match in re.finditer(r"^C \{", text, re.MULTILINE):
        symbol_end = _block(text, match.end() - 1)
        symbol = text[match.end():symbol_end - 1]
        attributes_start = text.index("{", symbol_end)
        attributes_end = _block(text, attributes_start)
        body = text[attributes_start + 1:attributes_end - 1]
        found.append((symbol, parse_attributes(body), (attributes_start, attributes_end)))
    return found


def write_parameters(path, parameters):
    """Sets each named instance's parameters in the schematic at path.

    Every kit device in the schematic must be named in parameters, and every name in
    parameters must be in the schematic, so that no device keeps a stale size.
    """
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: schematic not found")
    text = path.read_text()
    seen = set()
    pieces = []
    last = 0
    for symbol, attributes, (start, end) in instances(text):
        name = dict(attributes).get("name")
        if name is None:
            raise DesignError(f"{path}: component {symbol} has no name")
        if name not in parameters:
            if symbol.startswith(KIT_SYMBOLS):
                raise DesignError(f"{path}: kit device {name} has no size in the design file")
            continue
        if name in seen:
            raise DesignError(f"{path}: instance {name} appears twice")
        seen.add(name)
        wanted = dict(parameters[name])
        merged = []
        for key, value in attributes:
            merged.append((key, wanted.pop(key, value)))
        merged.extend(wanted.items())
        pieces.append(text[last:start])
        pieces.append("{" + " ".join(f"{key}={value}" for key, value in merged) + "}")
        last = end
    pieces.append(text[last:])
    missing = sorted(set(parameters) - seen)
    if missing:
        raise DesignError(f"{path}: no instance named {', '.join(missing)}")
    new_text = "".join(pieces)
    if new_text != text:
        path.write_text(new_text)
    return new_text != text


def write_layout_parameters(path, variables, source):
    """Writes a Tcl file of 'set NAME VALUE' lines for a Magic layout generator."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Written by kakrxsizer from {source}. Edit the design file, not this one."]
    lines += [f"set {name} {value}" for name, value in variables.items()]
    path.write_text("\n".join(lines) + "\n")
