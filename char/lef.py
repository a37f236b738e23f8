# ----------------------------------------------------------------------------
# lef.py    macro size from a LEF file
# ----------------------------------------------------------------------------

import re
from pathlib import Path


class LefError(ValueError):
    pass


def macro_size(lef, cell):
    """Width and height in um from the SIZE of one MACRO."""
    lef = Path(lef)
    if not lef.exists():
        raise LefError(f"LEF {lef} is missing")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", lef.read_text())
    if not macro:
        raise LefError(f"{lef} has no MACRO {cell}")
    lines = [line for line in macro.group(1).splitlines() if re.match(r"\s*SIZE\b", line)]
    if len(lines) != 1:
        raise LefError(f"MACRO {cell} in {lef} has {len(lines)} SIZE lines")
    size = re.fullmatch(r"\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;\s*", lines[0])
    if not size:
        raise LefError(f"MACRO {cell} in {lef}: cannot read '{lines[0].strip()}'")
    width, height = map(float, size.groups())
    if width <= 0 or height <= 0:
        raise LefError(f"MACRO {cell} in {lef}: SIZE {width} BY {height} is empty")
    return width, height
