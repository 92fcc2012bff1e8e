# ------------------------------------------------------------------------------
# plots.py      datasheet curves from a sign-off run's raw files
# ------------------------------------------------------------------------------
"""Draw the datasheet's curves from the run folders of a sign-off run.

Run as `python3 doc/plots.py SPEC_DIR OUT_DIR` (make plots), where SPEC_DIR
holds BENCH/CORNER/BENCH.raw as `signoff run` leaves them. Each PNG's
caption in doc/datasheet.md names the run.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from edgetiming import edges as timing  # noqa: E402
from edgetiming.figures import MEASURE_CYCLES, SETTLE_CYCLES, TAP_LEVEL, window  # noqa: E402
from edgetiming.raw import transient  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (6.4, 3.6)
DPI = 100


def raw_of(spec, bench, corner):
    path = spec / bench / corner / f"{bench}.raw"
    if not path.is_file():
        raise SystemExit(f"missing {path}")
    return transient(path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def spacing(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = raw_of(spec, "steady", corner)
        tap_edges = timing.tap_edges(plot, TAP_LEVEL)
        start, stop = window(tap_edges[0], SETTLE_CYCLES, MEASURE_CYCLES)
        cycles = timing.Cycles(tap_edges, start, stop)
        error = np.mean(cycles.spacings(), axis=0) - 1.0
        axes.plot(np.arange(timing.TAPS), error, marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    for limit in (-0.25, 0.25):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("pair (tap j to tap j+1)")
    axes.set_ylabel("spacing error (LSB)")
    axes.set_xlim(-0.5, timing.TAPS - 0.5)
    axes.legend(ncol=4, fontsize=8)
    save(figure, out / "spacing.png")


def supply_step(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    plot = raw_of(spec, "supply_step", "tt")
    time = plot["time"]
    tap0 = timing.tap_edges(plot, TAP_LEVEL)[0]
    period = np.diff(tap0)
    middle = 0.5 * (tap0[1:] + tap0[:-1])
    settled = middle > 20e-9
    deviation = 100.0 * (period / np.mean(period[settled]) - 1.0)
    axes.plot(1e9 * middle, deviation, color="black", marker=".", label="period of tap 0")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("period deviation (%)")
    twin = axes.twinx()
    twin.plot(1e9 * time, plot["v(vin_source)"], color="tab:red", linewidth=1, label="VIN")
    enable = plot["v(xip.en)"] > 0.9
    twin.fill_between(1e9 * time, 3.0, 3.6, where=enable, color="tab:blue", alpha=0.1,
                      label="test window (EN high)")
    twin.set_ylabel("VIN (V)")
    twin.set_ylim(3.0, 3.6)
    lines = axes.get_legend_handles_labels()
    more = twin.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, ncol=3,
                loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    save(figure, out / "supply_step.png")


def powerup(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        plot = raw_of(spec, "powerup", corner)
        axes.plot(1e9 * plot["time"], plot["v(xip.vring)"], color=COLOURS[corner], label=corner)
    axes.axvline(100, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("time (ns), VIN ramp ends at 100 ns")
    axes.set_ylabel("VRING (V)")
    axes.legend(fontsize=8)
    save(figure, out / "powerup.png")


CURVES = {"spacing": spacing, "supply_step": supply_step, "powerup": powerup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 doc/plots.py SPEC_DIR OUT_DIR [CURVE ...]", file=sys.stderr)
        return 2
    spec, out = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or CURVES:
        CURVES[name](spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
