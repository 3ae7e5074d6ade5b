# ----------------------------------------------------------------------------
# rawfiles.py           ngspice raw files written for the post script tests
# ----------------------------------------------------------------------------

import numpy as np


def raw(found, title, binary=True):
    """An ngspice raw file of one transient plot, binary or in ASCII."""
    names = list(found)
    header = [f"Title: {title}",
              "Plotname: Transient Analysis",
              "Flags: real",
              f"No. Variables: {len(names)}",
              f"No. Points: {len(found['time'])}",
              "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        label = name if kind != "voltage" else f"v({name})"
        header.append(f"\t{index}\t{label}\t{kind}")
    table = np.column_stack([found[name] for name in names]).astype("<f8")
    if binary:
        return ("\n".join(header) + "\nBinary:\n").encode() + table.tobytes()
    lines = header + ["Values:"]
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return ("\n".join(lines) + "\n").encode()
