import numpy as np


def write_wrdata(path, columns):
    """Writes columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path
