"""The comparator's resolve time at the slow corner, as its bench printed it, for the flow's DECISION arrival."""

import math
import re
import sys
from pathlib import Path

BENCH = "comparator"
CORNER = "ss_cold"
FIGURE = "resolve_ns"

LINE = re.compile(rf"^{FIGURE}\s*=\s*(\S*)\s*$")


class ResolveTimeError(ValueError):
    """A comparator run whose resolve time is missing or cannot be read."""


def bench_log(folder, corner=CORNER):
    """The ngspice log that signoff sim leaves for the comparator bench at one corner."""
    return Path(folder) / "spec" / BENCH / corner / "run.log"


def read_resolve_ns(log):
    path = Path(log)
    if not path.is_file():
        raise ResolveTimeError(f"{path}: missing")

    values = []
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            values.append(match.group(1))
    if len(values) != 1:
        raise ResolveTimeError(f"{path}: {len(values)} lines of {FIGURE}, expected one")

    try:
        value = float(values[0])
    except ValueError:
        raise ResolveTimeError(f"{path}: unreadable {FIGURE} '{values[0]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise ResolveTimeError(f"{path}: {FIGURE} = {values[0]} is not a time")
    return value


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} SIGNOFF_SIM_FOLDER", file=sys.stderr)
        return 2
    try:
        value = read_resolve_ns(bench_log(argv[1]))
    except ResolveTimeError as error:
        print(f"resolve_time: {error}", file=sys.stderr)
        return 1
    print(f"{value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
