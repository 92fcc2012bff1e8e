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

# Seeded noise current at each ring node: a ring stage gives 3.7e-24 A^2/Hz
# at its switching point (.noise, tt), held up to 5 GHz by a sum of sine
# currents, one at a random frequency in each of NOISE_TONES equal bands with
# a random phase. A trrandom source would hold each value for a step, and
# ngspice restarts its integration at every step with a 1 ps time step, which
# cost 38% of every bench's time points.
NOISE_DENSITY = 3.7e-24
NOISE_BANDWIDTH = 5e9
NOISE_TONES = 32
NOISE_SEED = 20261221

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


def noise_tones(seed=NOISE_SEED, density=NOISE_DENSITY, bandwidth=NOISE_BANDWIDTH,
                tones=NOISE_TONES):
    """Amplitude, and frequency and phase of each tone, for every ring node.

    Each tone carries density * bandwidth / tones of the power, so the sum
    has the variance of white noise of that density in that band.
    """
    generator = np.random.default_rng(seed)
    amplitude = np.sqrt(2.0 * density * bandwidth / tones)
    band = bandwidth / tones
    table = {}
    for ring in range(RINGS):
        for node in range(STAGES):
            frequency = (np.arange(tones) + generator.uniform(0, 1, tones)) * band
            phase = generator.uniform(0, 360, tones)
            table[(ring, node)] = list(zip(frequency, phase))
    return amplitude, table


def noise_text(name, instance):
    amplitude, table = noise_tones()
    lines = [
        f"* {name}.inc      seeded noise currents at the ring nodes (generated)",
        "* Written by python3 -m edgetiming.starts; edit the generator, not this file.",
        f"* {NOISE_DENSITY:g} A^2/Hz up to {NOISE_BANDWIDTH:g} Hz as {NOISE_TONES} sine "
        f"currents a node, {amplitude:.4g} A each",
    ]
    for (ring, node), tones in table.items():
        for tone, (frequency, phase) in enumerate(tones):
            lines.append(f"inoise{ring}_{node}_{tone} vss {instance}.n{ring}_{node} "
                         f"sin(0 {amplitude:.4g} {frequency:.6g} 0 0 {phase:.2f})")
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
