"""Self-checking testbench and reset test of the conversion control in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "zamtherm_control.sv"
LOGIC_TESTBENCH = ROOT / "tests" / "logic" / "zamtherm_control_tb.sv"
RESET_TESTBENCH = ROOT / "tests" / "logic" / "zamtherm_control_reset_tb.sv"

# Both testbenches check a fixed number of times whatever the design does, so fewer means that a
# case or a sample loop was cut short.
LEAST_CHECKS = 1376138
LEAST_SAMPLES = 169480

LOGIC_SUMMARY = re.compile(r"^failures (\d+) checks (\d+)$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^unknown_outputs (\d+) samples (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def single_summary(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one summary line, found {len(found)}")
    return tuple(int(value) for value in found[0])


def parse_logic(text, least_checks=LEAST_CHECKS):
    """Failures of the self-checking testbench, from its output."""
    failures, checks = single_summary(LOGIC_SUMMARY, text, "logic testbench")
    if checks == 0 or checks < least_checks:
        raise BenchError(f"logic testbench: {checks} checks, at least {least_checks} expected")
    if failures > checks:
        raise BenchError(f"logic testbench: {failures} failures in {checks} checks")
    return failures


def parse_reset(text, least_samples=LEAST_SAMPLES):
    """Unknown output events and samples of the reset test, from its output."""
    unknown, samples = single_summary(RESET_SUMMARY, text, "reset test")
    if samples == 0 or samples < least_samples:
        raise BenchError(f"reset test: {samples} samples, at least {least_samples} expected")
    return unknown


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {command[0]}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    # Testbench lines go to stderr, so that none is read as a figure
    sys.stderr.write(result.stdout + result.stderr)
    return result.stdout


def simulate(testbench, name, directory):
    binary = directory / name
    run(["iverilog", "-g2012", "-Wall", "-o", binary, RTL, testbench], directory / f"{name}.compile.log")
    return run(["vvp", "-n", binary], directory / f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or args.dir
    if not folder:
        parser.error("set SIGNOFF_DIR or give --dir")
    directory = Path(folder).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    try:
        failures = parse_logic(simulate(LOGIC_TESTBENCH, "logic_tb", directory))
        unknown = parse_reset(simulate(RESET_TESTBENCH, "reset_tb", directory))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
