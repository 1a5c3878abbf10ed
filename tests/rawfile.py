import numpy as np


def write_raw(path, names, table):
    """A binary ngspice raw file of real vectors, one column of table a name."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + np.asarray(table).astype("<f8").tobytes())
