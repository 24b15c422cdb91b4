"""Reading ngspice `wrdata` files written with `wr_singlescale` and `wr_vecnames`."""

import math


class WaveError(ValueError):
    """A waveform file that is missing, empty, garbled or lacks a vector."""


def read_wrdata(path, names):
    """Return a dict of column lists for the scale and each name in `names`.

    The file's first line holds the vector names (the scale first); every following line holds
    one number per name. A missing file, a missing vector, a short or non-numeric line, or a
    file with fewer than two rows raises WaveError. A row whose time equals the previous row's
    (ngspice writes a breakpoint at the stop time twice) replaces that row.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise WaveError(f"cannot read {path}: {err}") from err
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    cols = {}
    for name in names:
        if name not in header:
            raise WaveError(f"{path}: no vector {name!r} in header {header}")
        cols[name] = header.index(name)
    data = {"scale": []}
    data.update({name: [] for name in names})
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(x) for x in fields]
        except ValueError as err:
            raise WaveError(f"{path}:{number}: {err}") from err
        if not all(math.isfinite(v) for v in values):
            raise WaveError(f"{path}:{number}: non-finite value")
        # keep the later of two rows at the same time
        if data["scale"] and values[0] == data["scale"][-1]:
            for key in data:
                data[key].pop()
        data["scale"].append(values[0])
        for name, col in cols.items():
            data[name].append(values[col])
    if len(data["scale"]) < 2:
        raise WaveError(f"{path}: fewer than two data rows")
    return data
