# ----------------------------------------------------------------------------
# rst.py    tables and headings for generated documents
# ----------------------------------------------------------------------------

import math


def significant(value, digits=3):
    if value == 0:
        return "0"
    return f"{value:.{max(digits - 1 - math.floor(math.log10(abs(value))), 0)}f}"


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule, ""])


def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n"
