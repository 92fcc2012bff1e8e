# ------------------------------------------------------------------------------
# jitter.py      period jitter estimated from .noise along the waveform
# ------------------------------------------------------------------------------
"""Period jitter from white device noise, weighted by the node sensitivity.

ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate. An open chain of ring stages, the stage
under test and the next one with the node's other loads, is held at bias
points along the node's recorded cycle: its input by a source at the input
node's voltage, its output by a noiseless 1 milliohm resistor to a
source at the node's voltage, and the links landing on the node from sources
at their drivers' voltages. .noise then gives the node's short-circuit noise
current at each point. A white current of one-sided density S(t) into a node
whose edge moves by z(t) seconds per coulomb moves the array by
(1/2) * integral of z^2 S dt in variance over a period. Every node adds its
share, weighted by how much of its own ring's shift the array keeps.
"""

import re

import numpy as np

from . import decks, spice
from .rings import STAGES

POINTS = 40
FREQUENCY = 1e9
PIN_OHMS = 1e-3
RAIL = 1.8


class JitterError(Exception):
    """A noise run that does not give a density at every bias point."""


def deck(header, bias, incoming, outgoing):
    """bias holds one row per point: input, node, main driver and skip driver voltages."""
    main_length, skip_length = incoming
    main_kind, skip_kind = outgoing
    control = []
    for index, (input_v, node_v, main_v, skip_v) in enumerate(bias):
        control += [f"alter vinput dc = {input_v:.6f}",
                    f"alter vpin dc = {node_v:.6f}",
                    f"alter vmain dc = {main_v:.6f}",
                    f"alter vskip dc = {skip_v:.6f}",
                    f"noise v(node,pin) ipin lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                    f"let density = noise{index + 1}.inoise_spectrum",
                    f"echo bias {index} $&density"]
    return f"""\
wiggle-ring phase model: noise of a ring node along its cycle
.include {header}
* KLU gives wrong .noise results
.option sparse
{decks.core_subcircuits()}
.include {spice.ROOT}/cells/wr_taps.spice

vring  vring 0 {RAIL}
vss    vss   0 0
vinput input 0 0.9

* stage under test, its node held by a noiseless pin
xstage input node vring vss wr_core_stage
rpin   node pin {PIN_OHMS} noisy=0
vpin   pin  0   0.9
ipin   0    node 0 ac 1

* links landing on the node, from their drivers
xrmain main node vss sky130_fd_pr__res_high_po_0p69 l={main_length:g}
vmain  main 0 0.9
xrskip skip node vss sky130_fd_pr__res_high_po_0p69 l={skip_length:g}
vskip  skip 0 0.9

* the node's loads: next stage, its two link inputs and its tap cell
xnext  node next vring vss wr_core_stage
xmain  node far  vring vss {main_kind}
xskip  node far  vring vss {skip_kind}
vfar   far  0    0.9
xtap   node true complement vring vss wr_taps_cell
ctrue       true       vss 12f
ccomplement complement vss 12f

.control
{chr(10).join(control)}
.endc
.end
"""


def densities(folder, header, bias, incoming, outgoing):
    """One-sided short-circuit noise current density (A^2/Hz) at each bias point."""
    text = deck(header, bias, incoming, outgoing)
    spice.run(folder, "noise", text, raw=False)
    log = (folder / "noise.log").read_text(errors="replace")
    values = {}
    for match in re.finditer(r"^bias (\d+) (\S+)\s*$", log, re.MULTILINE):
        values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(len(bias))):
        raise JitterError(f"noise densities for {len(values)} of {len(bias)} bias points "
                          f"in {folder / 'noise.log'}")
    density = np.array([values[index] for index in range(len(bias))]) ** 2
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise JitterError("a noise density is not a positive number")
    return density


def period_jitter(sensitivity, density, period, weights):
    """Rms change of the array's period from white noise at every node, in seconds.

    sensitivity is a ring's phase advance per charge (cycles/C) against its node's
    phase, density the node's noise at POINTS phases, weights each ring's share.
    """
    fine = np.linspace(0, 1, 2000, endpoint=False)
    coarse = np.arange(density.size) / density.size
    noise = np.interp(fine, coarse, density, period=1.0)
    seconds_per_coulomb = period * sensitivity(fine)
    node_variance = 0.5 * period * np.mean(seconds_per_coulomb ** 2 * noise)
    return float(np.sqrt(STAGES * np.sum(np.asarray(weights) ** 2) * node_variance))
