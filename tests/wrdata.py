"""Test inputs written as ngspice wrdata files."""

import numpy as np


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata does (wr_singlescale, wr_vecnames)."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f"{value: .10e} " for value in row) + "\n")
    return path
