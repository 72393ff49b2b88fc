# ----------------------------------------------------------------------------
# rawwriter.py    binary raw files with known waveforms for tests
# ----------------------------------------------------------------------------

import numpy as np


def write_raw(path, vectors, title="test"):
    """Writes vectors (time first) as an ngspice binary raw file."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())
