"""One batch run of ngspice in a bench's folder, its log check and the retry of a DC deck.

The trim search, the model's block simulations, the noise estimate and the agreement bench all
run their decks through here.
"""

import math
import subprocess
from pathlib import Path

# ngspice goes on after a failed operating point and exits with 0, so its log is read. A transient
# operating point leaves the slow core loop unsettled, and an index past a sweep is clipped with a
# warning.
FAILURE_SIGNS = ("Error:", "Transient op started", "upper limit", "lower limit", "no such vector",
                 "Timestep too small", "aborted")

# A draw whose DC start is marginal can find no operating point at one point of a sweep (trim
# search at tt, sample 9, and the model at slow_cold, sample 20, "timestep too small" at 37 C at an
# HBT of the drawn core). The retry gives Newton more iterations and leaves the circuit alone. A
# smaller gmin also found those points, but it moved P by 0.08% and the C copy by 0.1% (about
# 0.3 C), so a retried deck no longer matched the other decks of its draw; the trim search caught it.
RETRY = "option itl1=500 itl2=500"


class SimulationError(RuntimeError):
    pass


def check_log(path):
    with open(path, errors="replace") as log:
        for line in log:
            if any(sign in line for sign in FAILURE_SIGNS):
                raise SimulationError(f"{path}: {line.strip()}")


def run(directory, name, deck, outputs, retry=False):
    """Run deck([]) as NAME.sp in directory and return the paths of its outputs.

    deck takes the control lines to put first and returns the deck's text. The outputs are
    removed first, so none is stale. With retry, a run that fails is made once more as
    NAME_retry.sp with RETRY, and fails for good if that fails too; both logs are kept.
    """
    directory = Path(directory)
    attempts = [(name, [])]
    if retry:
        attempts.append((f"{name}_retry", [RETRY]))
    for number, (deck_name, first) in enumerate(attempts, 1):
        for output in outputs:
            (directory / output).unlink(missing_ok=True)
        (directory / f"{deck_name}.sp").write_text(deck(first))
        log_path = directory / f"{deck_name}.log"
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{deck_name}.sp"], cwd=directory, stdout=log,
                                  stderr=subprocess.STDOUT)
        try:
            if done.returncode:
                raise SimulationError(f"ngspice stopped with code {done.returncode} on {deck_name}.sp, see {log_path}")
            check_log(log_path)
            missing = [output for output in outputs if not (directory / output).is_file()]
            if missing:
                raise SimulationError(f"{deck_name}.sp wrote no {', '.join(missing)}")
        except SimulationError:
            if number == len(attempts):
                raise
            continue
        return [directory / output for output in outputs]


def read_assignments(path):
    """Lines of "name = value" as ngspice's echo writes them, each name once, every value finite."""
    values = {}
    with open(path) as text:
        for number, line in enumerate(text, 1):
            fields = line.split()
            if len(fields) != 3 or fields[1] != "=":
                raise ValueError(f"{path}:{number}: expected a name and a value: {line.strip()!r}")
            name, _, value = fields
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            values[name] = float(value)
            if not math.isfinite(values[name]):
                raise ValueError(f"{path}:{number}: {name} is not finite")
    return values
