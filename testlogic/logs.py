# ------------------------------------------------------------------------------
# logs.py      failures and unknown outputs from the logic bench logs
# ------------------------------------------------------------------------------
import re


class LogError(Exception):
    """A log that is missing, cut short or not in the expected form."""


# ==============================================================================
# Verilator bench
# ==============================================================================
BENCH_SUMMARY = re.compile(r"bench cases = (\d+) checks = (\d+) failures = (\d+)")


def bench_failures(text):
    """Failed checks of the self-checking bench, cross-checked against its lines."""
    lines = text.splitlines()
    if not lines or lines[0] != "bench start":
        raise LogError("the bench log does not begin with its start line")
    summary = BENCH_SUMMARY.fullmatch(lines[-1])
    if summary is None:
        raise LogError("the bench log has no summary line, so the bench did not finish")
    cases, checks, failures = (int(value) for value in summary.groups())

    case_lines = 0
    fail_lines = 0
    for line in lines[1:-1]:
        if line.startswith("case "):
            case_lines += 1
        elif line.startswith("FAIL "):
            fail_lines += 1
        else:
            raise LogError(f"unexpected bench line: {line!r}")

    if cases == 0 or checks == 0:
        raise LogError("the bench ran no case")
    if case_lines != cases:
        raise LogError(f"{case_lines} case lines against {cases} cases in the summary")
    if fail_lines != failures:
        raise LogError(f"{fail_lines} FAIL lines against {failures} failures in the summary")
    return failures


# ==============================================================================
# Icarus reset test
# ==============================================================================
RESET_VARIANTS = ("netlist", "rtl")
RESET_PHASES = ("powerup", "test_low", "test", "test_low_again")

RESET_PHASE = re.compile(r"reset (\w+) phase (\w+) samples (\d+) unknowns (\d+)")
RESET_DONE = re.compile(r"reset (\w+) done ([01])")
RESET_END = re.compile(r"reset (\w+) end")
ICARUS_FINISH = re.compile(r".*: \$finish called at \d+ \(\w+\)")


def reset_unknowns(text):
    """Unknown EN, SO and DONE samples over every phase of both runs."""
    phases = {}
    done = {}
    ended = set()
    for line in text.splitlines():
        if match := RESET_PHASE.fullmatch(line):
            variant, phase, samples, unknowns = match.groups()
            if (variant, phase) in phases:
                raise LogError(f"phase {phase} of the {variant} run is reported twice")
            if int(samples) == 0:
                raise LogError(f"phase {phase} of the {variant} run took no sample")
            phases[(variant, phase)] = int(unknowns)
        elif match := RESET_DONE.fullmatch(line):
            done[match.group(1)] = int(match.group(2))
        elif match := RESET_END.fullmatch(line):
            ended.add(match.group(1))
        elif not ICARUS_FINISH.fullmatch(line):
            raise LogError(f"unexpected reset test line: {line!r}")

    for variant in RESET_VARIANTS:
        if variant not in ended:
            raise LogError(f"the {variant} run did not finish")
        if done.get(variant) != 1:
            raise LogError(f"DONE never rose in the {variant} run, so its test phase is incomplete")
        for phase in RESET_PHASES:
            if (variant, phase) not in phases:
                raise LogError(f"phase {phase} of the {variant} run is missing")
    if len(phases) != len(RESET_VARIANTS) * len(RESET_PHASES):
        raise LogError("the reset test reports a run or phase it should not have")
    return sum(phases.values())
