"""Reader for ngspice `wrdata` files written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names=()):
    """Columns of a wrdata file by vector name; every name in `names` must be present."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields under a header of {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    data = np.array(rows).T
    columns = {name.lower(): column for name, column in zip(header, data)}
    missing = [n for n in names if n.lower() not in columns]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return columns
