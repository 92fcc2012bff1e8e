# ------------------------------------------------------------------------------
# bench.py      phase_model bench: transistor runs, fits, model runs
# ------------------------------------------------------------------------------
import os
import pathlib
import resource
import sys

import numpy as np

from edgetiming.raw import RawError

from . import coupling, decks, fourier, jitter, model, sensitivity, spice
from .lock import RINGS, NoLock, agreement_pct, check_rotation, link_lags, lock_time
from .rings import PhaseError, STAGES, STAGE_SHIFT, ring_phases

INPHASE_STOP = 42e-9
SETTLE_PERIODS = 2.5
FIRST_PULSE_PERIODS = 6.0
PULSE_SPACING_PERIODS = 2.0
TAIL_PERIODS = 2.0
FIRST_CHARGE = 2e-15
SECOND_CHARGE = 4e-15
PHASES = 40
SECOND_PHASES = 10
UNIFORM_LAGS_DEG = (9, 99, 189, 279)


class BenchError(Exception):
    """A step of the bench that cannot give its result."""


def emit(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff")
    return {name: os.environ[name] for name in names}


def node_waves(plot):
    return {(ring, index): plot[f"v({decks.node(ring, index)})"]
            for ring in range(RINGS) for index in range(STAGES)}


# ------------------------------------------------------------------------------
# Transistors from the in-phase start
# ------------------------------------------------------------------------------

def transistor_inphase(folder, env):
    raw = spice.run(folder, "inphase", decks.inphase(env["SIGNOFF_HEADER"],
                                                     env["SIGNOFF_NETLIST"], INPHASE_STOP))
    plot = spice.transient_plot(raw)
    grid, phases, period = ring_phases(plot["time"], node_waves(plot))
    return grid / period, phases, period


# ------------------------------------------------------------------------------
# Pulse run and fits
# ------------------------------------------------------------------------------

def schedule(period):
    targets = [(m / PHASES, FIRST_CHARGE) for m in range(PHASES)]
    step = PHASES // SECOND_PHASES
    targets += [((step * m + step // 2) / PHASES, SECOND_CHARGE) for m in range(SECOND_PHASES)]
    pulses = []
    time = FIRST_PULSE_PERIODS * period
    previous = 0.0
    for phase, charge in targets:
        if pulses:
            time += (PULSE_SPACING_PERIODS + (phase - previous) % 1.0) * period
        pulses.append(sensitivity.Pulse(time, charge))
        previous = phase
    return pulses


def ring_differences(edges, period, start, stop):
    """Ring phase differences (source less target) in the pulse-free stretch."""
    centre = []
    for ring in range(RINGS):
        angles = []
        for index in range(STAGES):
            times = edges[ring * STAGES + index]
            inside = times[(times >= start) & (times < stop)]
            angles.append(np.exp(2j * np.pi * (STAGE_SHIFT * index - inside / period)))
        centre.append(np.angle(np.mean(np.concatenate(angles))) / (2 * np.pi))
    return {(source, target): float((centre[source] - centre[target]) % 1.0)
            for source in range(RINGS) for target in range(RINGS)}


def pulse_fits(folder, env, period_guess):
    links = coupling.links_of((spice.ROOT / "cells" / "wr_core.spice").read_text())
    pulse_list = schedule(period_guess)
    stop = pulse_list[-1].time + TAIL_PERIODS * period_guess
    raw = spice.run(folder, "pulses", decks.pulses(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                                    pulse_list, links, stop))
    plot = spice.transient_plot(raw)
    time = plot["time"]
    nodes = node_waves(plot)

    reference = (SETTLE_PERIODS * period_guess, pulse_list[0].time - 0.2 * period_guess)
    edges = sensitivity.node_edges(time, nodes)

    # the fits describe the array about the wanted mode, so it must hold there
    try:
        period = sensitivity.free_running(edges, *reference)[0]
    except sensitivity.SensitivityError as error:
        raise NoLock(f"the rings do not run steadily before the first pulse ({error})")
    differences = ring_differences(edges, period, *reference)
    check_rotation(np.array([differences[((ring - 1) % RINGS, ring)] for ring in range(RINGS)]))

    phases, advance, period = sensitivity.measure(time, nodes, pulse_list, reference)
    first = np.array([pulse.charge == FIRST_CHARGE for pulse in pulse_list])
    common = sensitivity.fit(phases[first], advance[first])
    linearity = sensitivity.linearity_pct(phases, advance, ~first)

    resistances = {}
    for length in sorted({link.length for link in links}):
        current = np.median(plot[decks.probe_vector(length)])
        resistances[length] = -1.0 / current
        if not resistances[length] > 0:
            raise BenchError(f"the {length:g} um resistor probe reads {current:g} A")

    node_series = {key: coupling.waveform(time, wave, edges[key[0] * STAGES + key[1]], *reference)
                   for key, wave in nodes.items()}
    driver_series = {}
    for link in links:
        source_edges = edges[link.source[0] * STAGES + link.source[1]]
        driver_series[link.name] = coupling.waveform(time, plot[f"v({decks.driver(link.name)})"],
                                                     source_edges, *reference)

    outputs = coupling.output_resistances(spice.run(
        folder, "drivers", decks.drivers(env["SIGNOFF_HEADER"]), raw=False).read_text(errors="replace"))

    def fitted(ring_sensitivity):
        return coupling.pairs(links, ring_sensitivity, driver_series, node_series, resistances,
                              outputs, differences, period)

    # The array keeps ring 0's kick weight of the ring's own shift as its common
    # shift. The weights follow from the coupling's shape alone, so a first fit
    # with the common shift gives them, and the second fit is the ring's own.
    weights = coupling.kick_weights(coupling.jacobian(fitted(common), differences))
    ring_sensitivity = common * (1.0 / weights[0])
    pairs = fitted(ring_sensitivity)
    return {"pairs": pairs, "period": period, "weights": weights, "linearity": linearity,
            "outputs": outputs, "differences": differences, "sensitivity": ring_sensitivity,
            "bias": noise_bias(time, plot, edges, links, reference)}


def noise_bias(time, plot, edges, links, reference):
    """Voltages about node n0_0 at POINTS phases of its cycle, with its links' kinds."""
    kicked = (0, 0)
    stage_input = (0, STAGES - 1)
    into = {link.main: link for link in links if link.target == kicked}
    out_of = {link.main: link for link in links if link.source == kicked}
    waves = [plot[f"v({decks.node(*stage_input)})"], plot[f"v({decks.node(*kicked)})"],
             plot[f"v({decks.driver(into[True].name)})"], plot[f"v({decks.driver(into[False].name)})"]]
    phase = np.arange(jitter.POINTS) / jitter.POINTS
    bias = []
    for wave in waves:
        grid, mean = coupling.cycle_average(time, wave, edges[0], *reference)
        bias.append(np.interp(phase, grid, mean, period=1.0))
    return {"voltages": np.column_stack(bias),
            "incoming": (into[True].length, into[False].length),
            "outgoing": (out_of[True].kind, out_of[False].kind)}


def jitter_estimate(folder, env, fits):
    bias = fits["bias"]
    density = jitter.densities(folder, env["SIGNOFF_HEADER"], bias["voltages"],
                               bias["incoming"], bias["outgoing"])
    return jitter.period_jitter(fits["sensitivity"], density, fits["period"], fits["weights"])


# ------------------------------------------------------------------------------
# Figures for information
# ------------------------------------------------------------------------------

def slope_figures(pairs):
    main = [pair for pair in pairs if pair.main]
    inverting = [pair for pair in main if pair.source != RINGS - 1]
    closing = [pair for pair in main if pair.source == RINGS - 1]
    skip = [pair for pair in pairs if not pair.main]
    slope = {}
    for lag in UNIFORM_LAGS_DEG:
        x = lag / 360.0
        slope[("main", lag)] = np.mean([pair.series.derivative()(x) for pair in inverting])
        slope[("close", lag)] = np.mean([pair.series.derivative()(x) for pair in closing])
        slope[("skip", 2 * lag % 360)] = np.mean([pair.series.derivative()(2 * x % 1.0)
                                                  for pair in skip])
    every_main = np.mean([pair.series.derivative()(99 / 360.0) for pair in main])
    margin = 2 * slope[("skip", 18)] - abs(every_main)
    return slope, margin


def print_information(fits, model_phases):
    slopes, margin = slope_figures(fits["pairs"])
    for (kind, lag), value in sorted(slopes.items()):
        emit(f"{kind}_slope_{lag}", value)
    emit("reversed_margin_per_cycle", margin)
    emit("omega_rad_per_ns", 2 * np.pi / fits["period"] * 1e-9)
    emit("core_freq_mhz", 1e-6 / fits["period"])
    emit("kick_weight_ring0", fits["weights"][0])
    emit("sensitivity_linearity_pct", fits["linearity"])
    for kind, (low, high) in sorted(fits["outputs"].items()):
        emit(f"{kind.replace('wr_core_', '')}_driver_low_ohm", low)
        emit(f"{kind.replace('wr_core_', '')}_driver_high_ohm", high)
    measured = [fits["differences"][((ring - 1) % RINGS, ring)] for ring in range(RINGS)]
    for link in range(RINGS):
        emit(f"transistor_lag_{link}_deg", (measured[link] % 1.0) * 360)
        if model_phases is not None:
            emit(f"model_lag_{link}_deg", (link_lags(model_phases[-1:])[0][link] % 1.0) * 360)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    """Print the figures; exit non-zero only when a run or a reading can't be made.

    A rotation that never locks is the circuit failing what is measured, so its
    figure is left out with the reason, which fails its row.
    """
    missing = []
    try:
        env = environment()
        folder = pathlib.Path(env["SIGNOFF_DIR"])
        note(f"phase_model at corner {env['SIGNOFF_CORNER']}: core alone, extracted netlist")

        transistor_lock = None
        try:
            time, phases, period_guess = transistor_inphase(folder, env)
            transistor_lock = lock_time(time, phases)
            emit("transistor_lock_periods", transistor_lock)
        except (NoLock, PhaseError) as error:
            missing.append(f"transistors from the in-phase start: {error}")
            if isinstance(error, PhaseError):
                return 0

        try:
            fits = pulse_fits(folder, env, period_guess)
        except NoLock as error:
            missing.append(f"lock_error_pct, random_lock_cycles and period_jitter_ps: the pulse "
                           f"run does not hold the wanted mode, so no model can be fitted: {error}")
            return 0
        model_lock = None
        model_phases = None
        try:
            model_lock, _, model_phases = model.inphase_lock(folder, fits["pairs"], fits["period"])
            emit("model_lock_periods", model_lock)
        except NoLock as error:
            missing.append(f"model from the in-phase start: {error}")

        try:
            emit("lock_error_pct", agreement_pct(model_lock, transistor_lock))
        except NoLock as error:
            missing.append(f"lock_error_pct: {error}")

        results = model.random_locks(folder, fits["pairs"], fits["period"])
        failed = [result for result in results if isinstance(result, NoLock)]
        if failed:
            missing.append(f"random_lock_cycles: {len(failed)} of {len(results)} random starts "
                           f"did not lock (first: {failed[0]})")
        else:
            emit("random_lock_cycles", max(results))

        emit("period_jitter_ps", 1e12 * jitter_estimate(folder, env, fits))
        note("period jitter is an estimate from .noise at bias points along the waveform, "
             "weighted by the sensitivity; ngspice has no periodic noise analysis and its "
             "devices are silent in transient")
        print_information(fits, model_phases)
    except (BenchError, spice.SpiceError, PhaseError, sensitivity.SensitivityError,
            coupling.CouplingError, fourier.FitError, jitter.JitterError, RawError, ValueError) as error:
        note(f"the bench could not finish: {error}")
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"ngspice CPU time {(usage.ru_utime + usage.ru_stime) / 60:.1f} minutes")
        for reason in missing:
            note(f"no figure: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
