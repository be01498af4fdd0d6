"""Routing violations and worst slack per corner of the control, hardened by the stock OpenROAD flow."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = "ihp-sg13g2/zamtherm_control/base"
NS_PER_UNIT = {"s": 1e9, "ns": 1.0, "ps": 1e-3}
SLACK_KEYS = ("setup_paths", "setup_slack", "hold_paths", "hold_slack")


def read_drc_markers(path):
    """Number of markers in the detailed router's DRC report (empty when it ends clean)."""
    markers = boxes = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip().startswith("bbox ="):
            boxes += 1
        elif line.strip() and not line[0].isspace():
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
    if boxes != markers:
        raise ValueError(f"{path}: {markers} markers but {boxes} boxes")
    return markers


def read_route_log_violations(path):
    """Violation count after the detailed router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", Path(path).read_text())
    if not counts:
        raise ValueError(f"{path}: no violation count from the detailed router")
    return int(counts[-1])


def route_violations(report, log):
    markers = read_drc_markers(report)
    logged = read_route_log_violations(log)
    if markers != logged:
        raise ValueError(f"{report} holds {markers} markers, but the router logged {logged}")
    return markers


def read_slack_report(path, corner):
    """Worst setup and hold slack in ns from one corner's report of flow/slack.tcl."""
    values = {}
    liberty = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or key in values:
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
        if key == "liberty":
            liberty = value
        elif key.endswith("_paths") and key in SLACK_KEYS:
            if not value.isdigit():
                raise ValueError(f"{path}:{number}: path count {value!r}")
            values[key] = int(value)
        elif key in SLACK_KEYS:
            match = re.fullmatch(r"(\S+)\s+(s|ns|ps)", value)
            if not match:
                raise ValueError(f"{path}:{number}: slack needs a number and a unit, got {value!r}")
            slack = float(match.group(1)) * NS_PER_UNIT[match.group(2)]
            # OpenSTA gives about 1e30 for a slack it has not timed
            if not math.isfinite(slack) or abs(slack) > 1e9:
                raise ValueError(f"{path}:{number}: slack {value!r} is no timed path")
            values[key] = slack
        else:
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")

    missing = [key for key in SLACK_KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if liberty is None or corner not in liberty:
        raise ValueError(f"{path}: liberty {liberty!r} is not the {corner} corner's")
    for check in ("setup", "hold"):
        if values[f"{check}_paths"] == 0:
            raise ValueError(f"{path}: no {check} paths")
    return values["setup_slack"], values["hold_slack"]


def corner_slack_ns(path, corner):
    return min(read_slack_report(path, corner))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder of the flow (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("give --dir or set SIGNOFF_DIR")
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # STOCK FLOW
    # The flow's own output stays in its log: its report lines look like figures to signoff.
    log = work / "flow.log"
    with open(log, "w") as output:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                             stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        print(f"flow/run.sh failed with exit code {run.returncode}; see {log}", file=sys.stderr)
        return 1

    # FIGURES
    violations = route_violations(work / "reports" / STAGES / "5_route_drc.rpt",
                                  work / "logs" / STAGES / "5_2_route.log")
    slack = {corner: corner_slack_ns(work / f"slack_{corner}.rpt", corner) for corner in ("slow", "fast")}
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4g}")
    print(f"slack_fast_ns = {slack['fast']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
