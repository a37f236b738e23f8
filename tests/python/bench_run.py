# ----------------------------------------------------------------------------
# bench_run.py    one ngspice run of a bench as the tests read it, and its netlists
# ----------------------------------------------------------------------------

import re

import ngspice


class Run:
    """Exit code, log, the lines that void it and the last value of each figure."""

    def __init__(self, code, log, void):
        self.code = code
        self.log = log
        self.errors = [line.strip() for line in log.splitlines() if void.search(line)]
        self.figures = {name: values[-1] for name, values in ngspice.values(log).items()}

    @property
    def void(self):
        return self.code != 0 or bool(self.errors)


def x_lines(source, target):
    """A CDL with every MOS line as a subcircuit instance."""
    target.write_text(re.sub(r"(?m)^M", "XM", source.read_text()))
    return target
