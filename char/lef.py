# ----------------------------------------------------------------------------
# lef.py    macro size from a LEF file
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import textfile


class LefError(ValueError):
    pass


def macro_size(lef, cell):
    """Width and height in um from the SIZE of one MACRO."""
    width, height, _ = sized_macro(lef, cell)
    return width, height


def sized_macro(lef, cell):
    """Width, height and the line number of the SIZE of one MACRO."""
    lef = Path(lef)
    try:
        text = textfile.read(lef, "LEF")
    except textfile.TextFileError as error:
        raise LefError(str(error)) from None
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    if not macro:
        raise LefError(f"{lef} has no MACRO {cell}")
    first = text.count("\n", 0, macro.start(1)) + 1
    lines = [(first + number, line) for number, line in enumerate(macro.group(1).split("\n"))
             if re.match(r"\s*SIZE\b", line)]
    if len(lines) != 1:
        raise LefError(f"MACRO {cell} in {lef} has {len(lines)} SIZE lines")
    number, line = lines[0]
    size = re.fullmatch(r"\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*", line)
    if not size:
        raise LefError(f"{lef}:{number}: MACRO {cell}: cannot read '{line.strip()}'")
    width, height = map(float, size.groups())
    if width <= 0 or height <= 0:
        raise LefError(f"{lef}:{number}: MACRO {cell}: SIZE {width} BY {height} is empty")
    return width, height, number
