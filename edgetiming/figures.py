# ------------------------------------------------------------------------------
# figures.py      bench figures from the raw files
# ------------------------------------------------------------------------------
"""Print a bench's figures as `name = number` lines.

Each bench deck writes BENCH.raw into its run folder, and the sign-off
tool runs `python3 -m edgetiming BENCH` after it, with SIGNOFF_DIR set to
that folder. A figure that cannot be computed is not printed, and the
command exits non-zero with the reason.
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

from . import edges as timing
from .raw import RawError, transient
from .shift import decode, expected_count, read_word, word_ok

TAP_LEVEL = 0.9
SETTLE_CYCLES = 10
MEASURE_CYCLES = 16
RAIL_BAND_V = 2e-3
NODE_LEVEL = 0.9
CORE_SETTLE_CYCLES = 4
CORE_MEASURE_CYCLES = 8
COSIM_TOP = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "wr_test_ctrl_cosim.sv"


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def note(text):
    print(f"# {text}")


def logic_level():
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise timing.EdgeError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    return 0.5 * float(vdd)


def window(tap0, settle, measure):
    """Start and stop times of `measure` cycles after `settle` cycles of tap 0."""
    if tap0.size < settle + measure + 1:
        raise timing.EdgeError(f"tap 0 has {tap0.size} rising edges, "
                               f"{settle + measure + 1} needed")
    return tap0[settle], tap0[settle + measure]


def cosim_window(path=COSIM_TOP):
    """The WINDOW of the co-simulated controller, from the default of its top."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise timing.EdgeError(f"cannot read the co-simulation top: {error}") from None
    found = re.search(r"parameter\s+int\s+WINDOW\s*=\s*(\d+)", text)
    if not found or int(found.group(1)) < 1:
        raise timing.EdgeError(f"{path} sets no WINDOW")
    return int(found.group(1))


def rail_drift(time, rail, cycles):
    """Mean rail over the last measured cycle less its mean over the first."""
    def mean_over(begin, end):
        span = (time >= begin) & (time <= end)
        if np.count_nonzero(span) < 2:
            raise timing.EdgeError("too few rail samples in a measured cycle")
        return np.trapezoid(rail[span], time[span]) / (time[span][-1] - time[span][0])
    return mean_over(cycles.begin[-1], cycles.end[-1]) - mean_over(cycles.begin[0], cycles.end[0])


def report_offsets(edges, at_time, label):
    offsets = timing.ring_offsets_deg(edges, at_time)
    note(f"{label} ring offsets after ring 0 (deg): "
         + " ".join(f"{value:.1f}" for value in offsets)
         + "  (wanted 0 189 18 207)")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def steady(plot):
    edges = timing.tap_edges(plot, TAP_LEVEL)
    report_offsets(edges, 0.0, "start")
    start, stop = window(edges[0], SETTLE_CYCLES, MEASURE_CYCLES)
    cycles = timing.Cycles(edges, start, stop)

    emit("freq_mhz", timing.frequency_mhz(cycles))
    emit("ordered_taps", timing.ordered_taps(cycles), 3)
    error, pair = timing.spacing_error_lsb(cycles)
    note(f"worst spacing is tap {pair} to tap {(pair + 1) % timing.TAPS}")
    emit("spacing_err_lsb", error)
    emit("spacing_sigma_lsb", timing.spacing_sigma_lsb(cycles))
    emit("true_comp_offset_lsb", timing.true_complement_offset_lsb(cycles))

    # rising ring-node edges against their ideal places, for information
    nodes = [[timing.rising_edges(plot["time"], plot[f"v(xip.n{ring}_{node})"], NODE_LEVEL)
              for node in range(timing.STAGES)] for ring in range(timing.RINGS)]
    error, (ring, node) = timing.node_error_lsb(nodes, start, stop)
    note(f"worst ring node is n{ring}_{node}")
    emit("node_err_lsb", error)

    time = plot["time"]
    span = (time >= start) & (time <= stop)
    power = plot["v(vin_source)"] * -plot["i(vvin)"]
    emit("power_mw", 1e3 * np.trapezoid(power[span], time[span]) / (stop - start))
    emit("rail_drift_mv", 1e3 * rail_drift(time, plot["v(xip.vring)"], cycles))


def lock(plot):
    edges = timing.tap_edges(plot, TAP_LEVEL)
    report_offsets(edges, 0.0, "start")
    cycles = timing.Cycles(edges)
    cycle, reason = timing.lock_cycle(cycles)
    note(reason)
    if cycle is None:
        raise timing.EdgeError("no lock figure: " + reason)

    # counted in whole periods from the start of the run, because the
    # first edge of tap 0 after a forced start is not always a clean one
    elapsed = cycles.begin[cycle] / np.mean(cycles.period)
    note(f"the first locked cycle starts {1e9 * cycles.begin[cycle]:.2f} ns into the run")
    emit("lock_cycles", int(np.ceil(elapsed - 1e-9)), 4)


def falling_edges(time, voltage, level, hysteresis=0.1):
    return timing.rising_edges(time, -np.asarray(voltage), -level, hysteresis)


def settled_time(time, rail, period, reference_start, band=RAIL_BAND_V):
    """First time after which the rail stays within the band it keeps after reference_start.

    The rail is averaged over one ring period first, so the ring's own ripple
    does not count. The band is the range of that average from
    reference_start to the end, widened by `band` on both sides.
    """
    step = period / 50
    grid = np.arange(time[0], time[-1], step)
    width = 50
    if grid.size <= width:
        raise timing.EdgeError("the run is shorter than one ring period")
    average = np.convolve(np.interp(grid, time, rail), np.ones(width) / width, mode="valid")
    ends = grid[width - 1:]

    reference = ends >= reference_start
    if np.count_nonzero(reference) < width:
        raise timing.EdgeError("no rail left after the test window to set the settled band")
    low = np.min(average[reference]) - band
    high = np.max(average[reference]) + band
    outside = np.nonzero((average < low) | (average > high))[0]
    return ends[outside[-1] + 1] if outside.size else ends[0]


def supply_window(plot, tap0):
    """Start and stop of the measured window of supply_step, after checking its rule.

    The window runs from the first tap 0 edge on a settled rail to the last
    one. It must hold the whole test window (EN high) with a rising and a
    falling VIN edge inside that, and two rising and two falling VIN edges
    in all.
    """
    time = plot["time"]
    level = logic_level()
    enable = plot["v(xip.en)"]
    en_on = timing.rising_edges(time, enable, level)
    en_off = falling_edges(time, enable, level)
    if en_on.size != 1 or en_off.size != 1 or en_off[0] <= en_on[0]:
        raise timing.EdgeError(f"EN must rise once and then fall once "
                               f"({en_on.size} rising, {en_off.size} falling edges)")
    en_on, en_off = en_on[0], en_off[0]

    vin = plot["v(vin_source)"]
    swing = np.max(vin) - np.min(vin)
    if swing < 0.05:
        raise timing.EdgeError(f"VIN steps by {1e3 * swing:.0f} mV, so it has no edges")
    middle = np.min(vin) + 0.5 * swing
    vin_up = timing.rising_edges(time, vin, middle, 0.25 * swing)
    vin_down = falling_edges(time, vin, middle, 0.25 * swing)

    if tap0.size < 3:
        raise timing.EdgeError(f"tap 0 has {tap0.size} rising edges")
    period = np.median(np.diff(tap0))
    settled = settled_time(time, plot["v(xip.xclock.vring)"], period, en_off)
    later = tap0[tap0 >= settled]
    if later.size < 3:
        raise timing.EdgeError(f"the rail settles only at {1e9 * settled:.1f} ns")
    start, stop = later[0], tap0[-1]

    def within(edges, first, last):
        return edges[(edges >= first) & (edges <= last)]

    note(f"rail settled within {1e3 * RAIL_BAND_V:.0f} mV of its late band at "
         f"{1e9 * settled:.1f} ns")
    note(f"test window (EN high) {1e9 * en_on:.1f} to {1e9 * en_off:.1f} ns")
    note(f"measured window {1e9 * start:.1f} to {1e9 * stop:.1f} ns")
    note("VIN rising edges (ns): " + " ".join(f"{1e9 * t:.1f}" for t in vin_up))
    note("VIN falling edges (ns): " + " ".join(f"{1e9 * t:.1f}" for t in vin_down))

    if start > en_on:
        raise timing.EdgeError(f"the rail settles at {1e9 * settled:.1f} ns, after EN "
                               f"rises at {1e9 * en_on:.1f} ns")
    if stop < en_off:
        raise timing.EdgeError(f"tap 0 stops at {1e9 * stop:.1f} ns, before EN falls "
                               f"at {1e9 * en_off:.1f} ns")
    if within(vin_up, en_on, en_off).size < 1 or within(vin_down, en_on, en_off).size < 1:
        raise timing.EdgeError("the test window holds no rising or no falling VIN edge")
    if within(vin_up, start, stop).size < 2 or within(vin_down, start, stop).size < 2:
        raise timing.EdgeError("the measured window holds fewer than two rising and "
                               "two falling VIN edges")
    return start, stop


def supply_step(plot, window_cycles=None, reference_hz=50e6):
    if window_cycles is None:
        window_cycles = cosim_window()
    edges = timing.tap_edges(plot, TAP_LEVEL)
    start, stop = supply_window(plot, edges[0])

    emit("period_dev_pct", timing.period_deviation_pct(edges[0], start, stop))

    cycles = timing.Cycles(edges, start, stop)
    ring_hz = 1e6 * timing.frequency_mhz(cycles)
    level = logic_level()
    bits = read_word(plot["time"], plot["v(so)"], plot["v(tck)"], plot["v(done)"], level)
    passed, count = decode(bits)
    note(f"SO word: pass {passed}, count {count}, expected "
         f"{expected_count(window_cycles, ring_hz, reference_hz):.2f}")
    emit("test_ok", word_ok(bits, window_cycles, ring_hz, reference_hz), 2)


def powerup(plot, ramp_end, peak_limit=1.95, settle_pct=1.0, level_span=50e-9):
    time = plot["time"]
    rail = plot["v(xip.vring)"]
    peak = float(np.max(rail))
    emit("vring_peak_v", peak)

    final = np.mean(rail[time >= time[-1] - level_span])
    outside = np.nonzero(np.abs(rail - final) > settle_pct / 100.0 * final)[0]
    settled = time[min(outside[-1] + 1, time.size - 1)] if outside.size else time[0]

    edges = timing.tap_edges(plot, TAP_LEVEL)
    swinging = []
    for tap, times in enumerate(edges):
        if times.size < 4:
            raise timing.EdgeError(f"tap {tap} is not swinging at the end of the run")
        gaps = np.diff(times)
        long_gap = np.nonzero(gaps > 2.0 * np.median(gaps[-8:]))[0]
        swinging.append(times[long_gap[-1] + 1] if long_gap.size else times[0])
    running = max(swinging)

    start = max(settled, running)
    note(f"rail settled {1e9 * (settled - ramp_end):.1f} ns and every tap swinging "
         f"{1e9 * (running - ramp_end):.1f} ns after the ramp, peak {peak:.3f} V")

    # A start inside the span that sets the settled level is not shown to be
    # a start, so it prints no figure whatever the run's length.
    if peak > peak_limit:
        note(f"no start_ns: the rail peaked at {peak:.3f} V, above {peak_limit} V")
    elif start > time[-1] - level_span:
        note(f"no start_ns: the run ends {1e9 * (time[-1] - ramp_end):.1f} ns after the ramp, "
             f"less than {1e9 * level_span:.0f} ns after the start")
    else:
        emit("start_ns", max(1e9 * (start - ramp_end), 0.0))

    reference = edges[0]
    if reference.size < 6:
        raise timing.EdgeError("too few cycles of tap 0 to judge the end of the run")
    cycles = timing.Cycles(edges, reference[-5], reference[-1])
    ordered = np.all(cycles.ordered(), axis=0)
    spacing = np.mean(cycles.spacings(), axis=0)
    good = ordered & (np.abs(spacing - 1.0) <= 0.25) & (np.abs(np.roll(spacing, 1) - 1.0) <= 0.25)
    report_offsets(edges, reference[-5], "final")
    emit("locked_taps", int(np.sum(good)), 3)


def core(plot):
    edges = [[timing.rising_edges(plot["time"], plot[f"v(xip.n{ring}_{node})"], NODE_LEVEL)
              for node in range(timing.STAGES)] for ring in range(timing.RINGS)]
    reference = edges[0][0]
    start, stop = window(reference, CORE_SETTLE_CYCLES, CORE_MEASURE_CYCLES)
    cycles = reference[(reference >= start) & (reference <= stop)]
    emit("freq_mhz", 1e-6 / np.mean(np.diff(cycles)))
    error, (ring, node) = timing.node_error_lsb(edges, start, stop)
    note(f"worst node is n{ring}_{node}")
    emit("node_err_lsb", error)


BENCHES = {
    "core": core,
    "steady": steady,
    "lock_inphase": lock,
    "lock_reversed": lock,
    "lock_random": lock,
    "supply_step": supply_step,
    "powerup": powerup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edgetiming")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--ramp-end", type=float, default=100e-9,
                        help="powerup: end of the VIN ramp in seconds")
    arguments = parser.parse_args(argv)

    if arguments.raw:
        path = pathlib.Path(arguments.raw)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("error: give --raw or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = pathlib.Path(folder) / f"{arguments.bench}.raw"

    try:
        plot = transient(path)
        if arguments.bench == "powerup":
            powerup(plot, arguments.ramp_end)
        else:
            BENCHES[arguments.bench](plot)
    except (RawError, timing.EdgeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
