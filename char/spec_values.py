# ----------------------------------------------------------------------------
# spec_values.py    strict reader for sampled rows of values.csv
# ----------------------------------------------------------------------------

import csv
import io
import math
import re
from dataclasses import dataclass
from pathlib import Path

import textfile

COLUMNS = ("row", "where", "value")

# signoff writes a sampled point as "CORNER [NAME=VALUE ...] sample SEED"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SAMPLED = re.compile(rf"^(?P<point>[a-z]\w*(?:\s+[a-z_]\w*={NUMBER})*)\s+sample\s+(?P<seed>\d+)$", re.I)


class ValuesError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    row: str
    point: str
    seed: int
    value: float
    line: int


def read_samples(path, rows):
    """Every sample of the named rows; a file that cannot be read whole is refused."""
    path = Path(path)
    try:
        text = textfile.read(path, "values file")
    except textfile.TextFileError as error:
        raise ValuesError(str(error)) from None

    reader = csv.reader(io.StringIO(text, newline=""))
    header = next(reader, None)
    if not header:
        raise ValuesError(f"{path} is empty")
    header = [name.strip() for name in header]
    for column in COLUMNS:
        if column not in header:
            raise ValuesError(f"{path} has no column '{column}'")
    index = {column: header.index(column) for column in COLUMNS}

    samples = []
    seen = set()
    for line, fields in enumerate(reader, start=2):
        if not fields:
            raise ValuesError(f"{path}:{line} is blank")
        if len(fields) != len(header):
            raise ValuesError(f"{path}:{line} has {len(fields)} fields, the header {len(header)}")
        row = fields[index["row"]].strip()
        if row not in rows:
            continue

        where = " ".join(fields[index["where"]].split())
        found = SAMPLED.match(where)
        if not found:
            raise ValuesError(f"{path}:{line} {row}: '{where}' names no sample")
        word = fields[index["value"]].strip()
        try:
            value = float(word)
        except ValueError:
            raise ValuesError(f"{path}:{line} {row}: '{word}' is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{line} {row}: '{word}' is not finite")

        sample = Sample(row, found.group("point"), int(found.group("seed")), value, line)
        key = (sample.row, sample.point, sample.seed)
        if key in seen:
            raise ValuesError(f"{path}:{line} {row}: sample {sample.seed} at {sample.point} is given twice")
        seen.add(key)
        samples.append(sample)
    return samples


def expected_seeds(count, seed=0):
    """Seeds of a run of count samples; signoff numbers them from 10000 * --seed + 1."""
    return list(range(10000 * seed + 1, 10000 * seed + count + 1))
