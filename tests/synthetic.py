# ------------------------------------------------------------------------------
# synthetic.py      synthetic tap waveforms and raw files for tests
# ------------------------------------------------------------------------------
import numpy as np

RAIL = 1.8
EDGE = 10e-12


def square(time, rising, period, rail=RAIL, edge=EDGE):
    """Square wave with 50% duty, linear edges of `edge`, rising at the given times."""
    voltage = np.zeros_like(time)
    for start in rising:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - period / 2) / edge + 0.5, 0, 1)
        voltage += rail * (rise - fall)
    return voltage


def tap_times(cycles, period, spacing=None, first=1e-9):
    """Rising edges of 40 taps; spacing[j] is tap j to tap j+1 in LSB (sums to 40)."""
    spacing = np.ones(40) if spacing is None else np.asarray(spacing, dtype=float)
    assert abs(spacing.sum() - 40) < 1e-9
    offsets = np.concatenate([[0.0], np.cumsum(spacing[:-1])]) * period / 40
    starts = first + period * np.arange(cycles)
    return [starts + offsets[tap] for tap in range(40)]


def write_raw(path, names, columns, binary=True, plotname="Transient Analysis"):
    """Write an ngspice raw file with a time vector and the given columns."""
    data = np.column_stack(columns).astype("<f8")
    header = [
        "Title: synthetic",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(data.tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(data):
                handle.write(f" {index}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
                handle.write(b"\n")
