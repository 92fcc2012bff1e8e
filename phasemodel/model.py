# ------------------------------------------------------------------------------
# model.py      runs of the Verilog-A phase model
# ------------------------------------------------------------------------------
import numpy as np

from . import spice
from .lock import RINGS, NoLock, lock_time

OSDI = spice.ROOT / "build" / "osdi" / "wr_phase_ring.osdi"
HARMONICS = 9
RANDOM_STARTS = 200
RANDOM_SEED = 40
RANDOM_PERIODS = 160
RANDOM_STEP = 0.02
INPHASE_PERIODS = 12
INPHASE_STEP = 0.002


def card(name, period, main, skip):
    """Model card of one ring from its two incoming pairs."""
    values = {"period": period, "main_shift": main.shift, "skip_shift": skip.shift}
    for prefix, pair in (("main", main), ("skip", skip)):
        constant, cosine, sine = pair.series.cosine_sine()
        if cosine.size > HARMONICS:
            raise ValueError(f"the model holds {HARMONICS} harmonics, not {cosine.size}")
        values[f"{prefix}_c0"] = constant
        for m, (a, b) in enumerate(zip(cosine, sine), start=1):
            values[f"{prefix}_a{m}"] = a
            values[f"{prefix}_b{m}"] = b
    fields = [f"+ {key}={value:.9e}" for key, value in values.items()]
    return f".model {name} wr_phase_ring\n" + "\n".join(fields)


def incoming(pairs, ring):
    main = [pair for pair in pairs if pair.target == ring and pair.main]
    skip = [pair for pair in pairs if pair.target == ring and not pair.main]
    if len(main) != 1 or len(skip) != 1:
        raise ValueError(f"ring {ring} needs one main and one skip pair, "
                         f"has {len(main)} and {len(skip)}")
    return main[0], skip[0]


def deck(name, pairs, period, starts, periods, step):
    """One instance of the four rings for each start (phases in cycles)."""
    cards = []
    sources = {}
    for ring in range(RINGS):
        main, skip = incoming(pairs, ring)
        sources[ring] = (main.source, skip.source)
        cards.append(card(f"ring{ring}", period, main, skip))
    instances = []
    conditions = []
    for index, start in enumerate(starts):
        for ring in range(RINGS):
            main_source, skip_source = sources[ring]
            instances.append(f"nstart{index}_{ring} p{index}_{ring} p{index}_{main_source} "
                             f"p{index}_{skip_source} ring{ring}")
            conditions.append(f".ic v(p{index}_{ring})={start[ring]:.9f}")
    return f"""\
wiggle-ring phase model: {name.replace("_", " ")}
.control
pre_osdi {OSDI}
.endc

{chr(10).join(cards)}

{chr(10).join(instances)}

{chr(10).join(conditions)}

.options reltol=1e-6 abstol=1e-15
.tran {step * period:.6e} {periods * period:.6e} 0 {step * period:.6e} uic

.control
run
write {name}.raw
.endc
.end
"""


def phases_of(raw, count):
    plot = spice.transient_plot(raw)
    time = plot["time"]
    return time, [np.column_stack([plot[f"v(p{index}_{ring})"] for ring in range(RINGS)])
                  for index in range(count)]


def run_starts(folder, name, pairs, period, starts, periods, step):
    if not OSDI.exists():
        raise spice.SpiceError(f"{OSDI} is missing: run make model")
    raw = spice.run(folder, name, deck(name, pairs, period, starts, periods, step))
    time, phases = phases_of(raw, len(starts))
    return time / period, phases


def inphase_lock(folder, pairs, period):
    time, (phases,) = run_starts(folder, "model_inphase", pairs, period,
                                 [np.zeros(RINGS)], INPHASE_PERIODS, INPHASE_STEP)
    return lock_time(time, phases), time, phases


def random_starts(seed=RANDOM_SEED, count=RANDOM_STARTS):
    generator = np.random.default_rng(seed)
    return generator.random((count, RINGS))


def random_locks(folder, pairs, period):
    """Lock time of every random start, or the reason it did not lock."""
    starts = random_starts()
    time, runs = run_starts(folder, "model_random", pairs, period, starts,
                            RANDOM_PERIODS, RANDOM_STEP)
    results = []
    for phases in runs:
        try:
            results.append(lock_time(time, phases))
        except NoLock as error:
            results.append(error)
    return results
