"""Helpers shared by the tests of the bench scripts."""
import numpy as np


def write_raw(path, columns, complex_data=True):
    """Write an ngspice binary raw file; the first column is the scale."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: test",
             f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    dtype = np.complex128 if complex_data else np.float64
    table = np.column_stack([np.asarray(columns[name], dtype=dtype) for name in names])
    path.write_bytes(("\n".join(lines + ["Binary:"]) + "\n").encode() + table.tobytes())


def figures(capsys):
    """Every 'name = value' line a script printed, as a dict."""
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = float(value)
    return found
