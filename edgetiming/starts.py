# ------------------------------------------------------------------------------
# starts.py      ring start states for the transient benches
# ------------------------------------------------------------------------------
"""Write .ic files that start each ring at a chosen phase.

Each ring node is set from a trapezoid model of the ring waveform. Node k
of ring r crosses mid-rail rising at phase offset[r] + 216 k degrees, and
time zero of the run is phase zero of ring 0.

Run as `python3 -m edgetiming.starts DIRECTORY` to rewrite the committed
files (make starts).
"""

import pathlib
import sys

import numpy as np

from .edges import RINGS, STAGES

RAIL = 1.8
EDGE_DEG = 54.0
STAGE_DEG = 216.0
RANDOM_SEED = 20261219

# trrandom sigma of each ring node's noise current, in amperes: a ring stage
# gives 3.7e-24 A^2/Hz at its switching point (.noise, tt), and sqrt(S / 2 step)
# holds that density up to 5 GHz
NOISE_SIGMA = 0.136e-6
NOISE_STEP = 100e-12

# the ring nodes inside the benches' IP instance
INSTANCES = {"": "xip", "_top": "xip.xclock"}

# ring r after ring 0, in degrees
STARTS = {
    "near": [189.0 * ring for ring in range(RINGS)],
    "inphase": [0.0] * RINGS,
    # the reversed rotation with every main link 99 degrees behind
    "reversed": [279.0 * ring for ring in range(RINGS)],
}


def trapezoid(phase_deg, rail=RAIL, edge_deg=EDGE_DEG):
    """Ring node voltage at its own phase, zero being the rising mid-crossing."""
    phase = (phase_deg + 180.0) % 360.0 - 180.0
    half = edge_deg / 2.0
    if abs(phase) <= half:
        return rail * (0.5 + phase / edge_deg)
    if half < phase < 180.0 - half:
        return rail
    if phase >= 180.0 - half:
        return rail * (0.5 - (phase - 180.0) / edge_deg)
    if phase <= -180.0 + half:
        return rail * (0.5 - (phase + 180.0) / edge_deg)
    return 0.0


def node_voltages(offsets):
    voltages = {}
    for ring in range(RINGS):
        for node in range(STAGES):
            crossing = offsets[ring] + STAGE_DEG * node
            voltages[(ring, node)] = trapezoid(-crossing)
    return voltages


def random_offsets(seed=RANDOM_SEED):
    generator = np.random.default_rng(seed)
    return [0.0] + [float(value) for value in np.round(generator.uniform(0, 360, RINGS - 1), 1)]


def ic_text(name, offsets, instance="xip"):
    lines = [
        f"* {name}.inc      ring start state (generated)",
        "* Written by python3 -m edgetiming.starts; edit the generator, not this file.",
        "* ring offsets after ring 0 (deg): " + " ".join(f"{value:.1f}" for value in offsets),
    ]
    for (ring, node), voltage in node_voltages(offsets).items():
        lines.append(f".ic v({instance}.n{ring}_{node})={voltage:.4f}")
    return "\n".join(lines) + "\n"


def noise_text(name, instance):
    lines = [
        f"* {name}.inc      seeded device noise at the ring nodes (generated)",
        "* Written by python3 -m edgetiming.starts; edit the generator, not this file.",
        f"* gaussian current, sigma {NOISE_SIGMA:g} A, new value every {NOISE_STEP:g} s",
    ]
    for ring in range(RINGS):
        for node in range(STAGES):
            lines.append(f"inoise{ring}_{node} vss {instance}.n{ring}_{node} dc 0 "
                         f"trrandom(2 {NOISE_STEP:g} 0 {NOISE_SIGMA:g} 0)")
    return "\n".join(lines) + "\n"


def write_all(directory):
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    starts = dict(STARTS)
    starts["random"] = random_offsets()
    for suffix, instance in INSTANCES.items():
        for name, offsets in starts.items():
            (directory / f"{name}{suffix}.inc").write_text(ic_text(name + suffix, offsets, instance))
        noise = f"ring_noise{suffix}"
        (directory / f"{noise}.inc").write_text(noise_text(noise, instance))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m edgetiming.starts DIRECTORY")
    write_all(sys.argv[1])
