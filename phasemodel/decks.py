# ------------------------------------------------------------------------------
# decks.py      ngspice decks of the phase model bench
# ------------------------------------------------------------------------------
import re

from .rings import RINGS, STAGES
from .spice import ROOT

PULSE_RISE = 5e-12
PULSE_FLAT = 10e-12


def node(ring, index):
    return f"xip.n{ring}_{index}"


def driver(name):
    return f"xip.xcore.{name}_c"


def saves(vectors, per_line=6):
    return "\n".join("save " + " ".join(vectors[index:index + per_line])
                     for index in range(0, len(vectors), per_line))


def node_vectors():
    return [f"v({node(ring, index)})" for ring in range(RINGS) for index in range(STAGES)]


def core(header, netlist, start):
    return f"""\
.include {header}
.include {netlist}
.include {ROOT}/cells/wr_taps.spice
.include {ROOT}/benches/include/core_loaded.inc
.include {ROOT}/benches/starts/{start}.inc
"""


# ------------------------------------------------------------------------------
# Transistors from the in-phase start
# ------------------------------------------------------------------------------

def inphase(header, netlist, stop):
    return f"""\
wiggle-ring phase model: core alone from the in-phase start
{core(header, netlist, "inphase")}
* No seeded noise: the model it is compared with has none, and the closing
* links already make the in-phase start unequal from ring to ring.
.tran 5p {stop:.4g} 0 10p

.control
{saves(node_vectors())}
run
write inphase.raw
.endc
.end
"""


# ------------------------------------------------------------------------------
# Charge pulses at swept phases
# ------------------------------------------------------------------------------

def pulse_source(pulses):
    points = ["0 0"]
    for pulse in pulses:
        height = pulse.charge / (PULSE_FLAT + PULSE_RISE)
        begin = pulse.time - PULSE_FLAT / 2 - PULSE_RISE
        points += [f"{begin:.6e} 0", f"{begin + PULSE_RISE:.6e} {height:.6e}",
                   f"{begin + PULSE_RISE + PULSE_FLAT:.6e} {height:.6e}",
                   f"{begin + 2 * PULSE_RISE + PULSE_FLAT:.6e} 0"]
    lines = [f"ipulse vss {node(0, 0)} pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines)


def resistor_probes(lengths):
    lines = []
    for length in lengths:
        label = f"{length:g}".replace(".", "p")
        lines.append(f"vprobe{label} probe{label} vss 1")
        lines.append(f"xprobe{label} probe{label} vss vss sky130_fd_pr__res_high_po_0p69 l={length:g}")
    return "\n".join(lines)


def probe_vector(length):
    return f"i(vprobe{f'{length:g}'.replace('.', 'p')})"


def pulses(header, netlist, pulse_list, links, stop):
    lengths = sorted({link.length for link in links})
    vectors = node_vectors() + [f"v({driver(link.name)})" for link in links]
    vectors += [probe_vector(length) for length in lengths]
    return f"""\
wiggle-ring phase model: charge pulses into one ring node
{core(header, netlist, "near")}
* No seeded noise: the start is already off every symmetric state, and noise
* would blur shifts of a fraction of a picosecond.

* charge pulses into node n0_0
{pulse_source(pulse_list)}

* link resistors alone at 1 V, for their resistance at this corner
{resistor_probes(lengths)}

.tran 5p {stop:.4g} 0 10p

.control
{saves(vectors)}
run
write pulses.raw
.endc
.end
"""


# ------------------------------------------------------------------------------
# Link drivers alone
# ------------------------------------------------------------------------------

DRIVER_KINDS = ("wr_core_invert", "wr_core_follow", "wr_core_close")
DRIVER_STEP = 2e-5


def core_subcircuits():
    """Ring stage and link subcircuits of the core schematic, without the array."""
    text = (ROOT / "cells" / "wr_core.spice").read_text()
    blocks = re.findall(r"^\.subckt wr_core_\w+.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    names = {block.split()[1] for block in blocks}
    if not {"wr_core_stage", *DRIVER_KINDS} <= names:
        raise ValueError("the core schematic lacks its stage or link subcircuits")
    return "\n".join(blocks)


def drivers(header):
    """Output resistance of each link kind's last inverter, input low and high."""
    lines = []
    for level in (0.0, 1.8):
        lines.append(f"alter vinput dc = {level}")
        for kind in DRIVER_KINDS:
            lines += [f"dc i{kind} {-DRIVER_STEP / 2:g} {DRIVER_STEP / 2:g} {DRIVER_STEP:g}",
                      f"let resistance = (v(x{kind}.c)[1] - v(x{kind}.c)[0]) / {DRIVER_STEP:g}",
                      f"let level = (v(x{kind}.c)[1] + v(x{kind}.c)[0]) / 2",
                      f"echo driver {kind} $&level $&resistance"]
    instances = "\n".join(f"x{kind} input out_{kind} vring vss {kind}\ni{kind} 0 out_{kind} dc 0"
                          for kind in DRIVER_KINDS)
    return f"""\
wiggle-ring phase model: output resistance of the link drivers
.include {header}
{core_subcircuits()}

vring  vring 0 1.8
vss    vss   0 0
vinput input 0 0

* each driver's output, through its resistor, takes a small test current
{instances}

.control
{chr(10).join(lines)}
.endc
.end
"""
