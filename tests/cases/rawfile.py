# ----------------------------------------------------------------------------
# rawfile.py    ASCII ngspice raw files for the post script tests
# ----------------------------------------------------------------------------

import numpy as np


def raw_text(times, vectors, title="post case"):
    """One plot in the ASCII raw format of ngspice."""
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in vectors]
    names = ["time"] + list(vectors)
    header = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(times)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Values:")
    table = np.column_stack([times] + list(vectors.values()))
    body = []
    for point, row in enumerate(table):
        body.append(f" {point}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]))
    return "\n".join(header) + "\n" + "\n".join(body) + "\n"
