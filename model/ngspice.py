"""ngspice runs in a bench's folder: one batch deck, or a session that keeps one circuit loaded."""

import math
import subprocess
from pathlib import Path

# ngspice goes on after a failed operating point and exits with 0, so its log is read. A transient
# operating point leaves the slow core loop unsettled, and an index past a sweep is clipped with a
# warning.
FAILURE_SIGNS = ("Error:", "Transient op started", "upper limit", "lower limit", "no such vector",
                 "Timestep too small", "aborted")
GMIN_STEPPING = "Starting dynamic gmin stepping"

# A draw whose DC start is marginal can find no operating point at one point of a sweep (trim
# search at tt, sample 9, and the model at slow_cold, sample 20, "timestep too small" at 37 C at an
# HBT of the drawn core). The retry gives Newton more iterations and leaves the circuit alone. A
# smaller gmin also found those points, but it moved P by 0.08% and the C copy by 0.1% (about
# 0.3 C), so a retried deck no longer matched the other decks of its draw.
RETRY = "option itl1=500 itl2=500"

DONE = "@@zamtherm-done@@"


class SimulationError(RuntimeError):
    pass


def check_text(lines, where):
    for line in lines:
        if any(sign in line for sign in FAILURE_SIGNS):
            raise SimulationError(f"{where}: {line.strip()}")


def check_log(path):
    with open(path, errors="replace") as log:
        check_text(log, path)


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


class Session:
    """ngspice in pipe mode on NAME.sp, taking control lines batch by batch.

    The circuit is parsed once, which on the drawn core costs as much as a dozen sweep points, and
    its mismatch draw holds for every batch. Everything ngspice prints goes to NAME.log.
    """

    def __init__(self, directory, name, text):
        self.directory = Path(directory)
        self.name = name
        self.log_path = self.directory / f"{name}.log"
        self.gmin_stepping = 0
        (self.directory / f"{name}.sp").write_text(text)
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.directory, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(["set num_threads=1"])

    def send(self, lines):
        """Run control lines and return what ngspice printed; a failure sign in it is an error."""
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {DONE}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"ngspice on {self.name}.sp has stopped, see {self.log_path}") from None
        printed = []
        for line in self.process.stdout:
            if line.strip() == DONE:
                break
            printed.append(line)
            self.log.write(line)
        else:
            self.log.flush()
            raise SimulationError(f"ngspice on {self.name}.sp stopped, see {self.log_path}")
        self.log.flush()
        self.gmin_stepping += sum(GMIN_STEPPING in line for line in printed)
        check_text(printed, self.log_path)
        return printed

    def analyse(self, lines, outputs):
        """Run an analysis whose lines write outputs, retried once with RETRY if it fails."""
        for attempt in (1, 2):
            for output in outputs:
                (self.directory / output).unlink(missing_ok=True)
            try:
                self.send(lines if attempt == 1 else [RETRY, *lines])
                missing = [output for output in outputs if not (self.directory / output).is_file()]
                if missing:
                    raise SimulationError(f"{self.name}.sp wrote no {', '.join(missing)}")
                return [self.directory / output for output in outputs]
            except SimulationError:
                if attempt == 2:
                    raise
                self.log.write(f"* retried with {RETRY}\n")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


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
