"""Reads ngspice raw files (binary or ascii, real transient data) into numpy arrays."""
import numpy as np


def read(path):
    """Return {name: array} for every vector of the (first) plot in an ngspice raw file."""
    with open(path, "rb") as f:
        data = f.read()
    names, npts, nvars, binary, pos = [], 0, 0, True, 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npts = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise ValueError("complex raw data is not expected here")
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if binary:
        arr = np.frombuffer(data, dtype="<f8", count=npts * nvars, offset=pos)
        arr = arr.reshape(npts, nvars)
    else:
        vals = data[pos:].decode("latin-1").split()
        rows, i = [], 0
        for _ in range(npts):
            i += 1  # point index
            rows.append([float(v.split(",")[0]) for v in vals[i:i + nvars]])
            i += nvars
        arr = np.array(rows)
    if arr.shape[0] != npts:
        raise ValueError(f"{path}: {arr.shape[0]} of {npts} points")
    return {n: arr[:, k] for k, n in enumerate(names)}


def node(vecs, name):
    """The voltage of a node: 'v(name)' or the bare name; ground is zero."""
    name = name.lower()
    if name in ("0", "gnd"):
        return np.zeros_like(vecs["time"])
    for key in (f"v({name})", name):
        if key in vecs:
            return vecs[key]
    raise KeyError(name)
