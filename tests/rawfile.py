"""Writes ngspice-style raw files for the known-waveform tests."""
import struct


def write_raw(path, vectors, binary=True):
    """vectors: {name: list}; the first must be 'time'."""
    names = list(vectors)
    n = len(vectors[names[0]])
    lines = [
        "Title: javboost known-waveform test",
        "Date: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {n}",
        "Variables:",
    ]
    for i, name in enumerate(names):
        kind = "time" if name == "time" else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{i}\t{name}\t{kind}")
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(lines) + "\nBinary:\n").encode())
            for p in range(n):
                f.write(struct.pack(f"<{len(names)}d", *(vectors[k][p] for k in names)))
        else:
            f.write(("\n".join(lines) + "\nValues:\n").encode())
            for p in range(n):
                f.write(f" {p}".encode())
                for k in names:
                    f.write(f"\t{vectors[k][p]:.12e}\n".encode())
