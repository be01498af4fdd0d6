"""Mismatch budget of the trim: the untrimmed error with mismatch left on in one class of devices."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "model.py"
FIGURE = "trim_untrimmed_error_degc"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

# KIT DEVICES
# The kit's subcircuits that draw mismatch and take mm_ok, in lower case, with their class. A kit
# resistor with mm_ok=0 is not the typical one: the kit then sets nsmm_rsh, nsmm_w and nsmm_l to 1,
# one sigma, with the model's mismatch switch on, so compare the classes by their spread, not their mean.
MISMATCHED = {
    "sg13_lv_nmos": "mos",
    "sg13_lv_pmos": "mos",
    "npn13g2": "npn",
    "rhigh": "rhigh",
    "sg13_hv_nmos": None,
    "sg13_hv_pmos": None,
    "npn13g2_5t": None,
    "npn13g2l": None,
    "npn13g2l_5t": None,
    "npn13g2v": None,
    "npn13g2v_5t": None,
    "rsil": None,
    "rppd": None,
    "cap_cmim": None,
    "cap_rfcmim": None,
    "sg13_hv_svaricap": None,
}

# The kit's subcircuits without mismatch
PLAIN = {
    "cparasitic", "rparasitic", "ptap1", "ntap1", "pnpmpa", "dantenna", "dpantenna", "isolbox", "dpwdnw",
    "ddnwpsub", "schottky_nbl1", "nmoscl_2", "nmoscl_4", "bondpad", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv",
}


def within(block, cell):
    return block == cell or block.startswith(cell + "_")


# CLASSES
# Each keeps the mismatch of a kit device by its subcircuit and the .subckt block it stands in.
# Switching devices off moves ngspice's random draws along, so one seed gives the kept devices other
# values in each class: the samples of the classes do not add up to those of all, only their spreads compare.
CLASSES = {
    "all": lambda device, block: True,
    "npn": lambda device, block: MISMATCHED[device] == "npn",
    "mos": lambda device, block: MISMATCHED[device] == "mos",
    "rhigh": lambda device, block: MISMATCHED[device] == "rhigh",
    "mos_core": lambda device, block: MISMATCHED[device] == "mos" and within(block, "current_core"),
    "mos_switches": lambda device, block: MISMATCHED[device] == "mos" and within(block, "packet_switches"),
}


class BudgetError(ValueError):
    pass


# NETLIST REWRITE
def split_comment(line):
    """The line without its inline comment (';', or '$' after a blank), and the comment."""
    match = re.match(r"(.*?)(\s*(?:;|(?<=\s)\$).*)?$", line)
    return match[1], match[2] or ""


def statements(lines):
    """Each statement as the indices of its lines; a '+' line goes on the statement before it."""
    found = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1].append(index)
        else:
            found.append([index])
    return found


def words(lines, indices):
    text = " ".join(split_comment(lines[index])[0].strip().lstrip("+") for index in indices)
    return re.sub(r"\s*=\s*", "=", text).split()


def subcircuit_of(tokens):
    """The subcircuit an instance calls: its last word that is no parameter."""
    names = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    return names[-1].lower() if names else None


def switch_off(lines, indices):
    """Set mm_ok=0 where the instance gives mm_ok, else add it to the instance's last line."""
    given = re.compile(r"(?i)(?<![\w.])(mm_ok\s*=\s*)[^\s;$]+")
    for index in indices:
        code, comment = split_comment(lines[index])
        if given.search(code):
            lines[index] = given.sub(r"\g<1>0", code) + comment
            return
    code, comment = split_comment(lines[indices[-1]])
    lines[indices[-1]] = code.rstrip() + " mm_ok=0" + comment


def rewrite(text, name):
    """The netlist with mismatch off outside class name, and the counts of kit instances kept and switched off."""
    if name not in CLASSES:
        raise BudgetError(f"no class {name!r}; the classes are {', '.join(CLASSES)}")
    keeps = CLASSES[name]
    lines = text.splitlines()
    parts = statements(lines)
    defined = {tokens[1].lower() for tokens in (words(lines, indices) for indices in parts)
               if len(tokens) > 1 and tokens[0].lower() == ".subckt"}

    blocks, kept, off = [], 0, 0
    for indices in parts:
        tokens = words(lines, indices)
        if not tokens:
            continue
        first = tokens[0].lower()
        if first == ".subckt" and len(tokens) > 1:
            blocks.append(tokens[1].lower())
        elif first == ".ends":
            if not blocks:
                raise BudgetError(f"line {indices[0] + 1}: .ends outside any .subckt")
            blocks.pop()
        elif first.startswith("x"):
            device = subcircuit_of(tokens)
            if device is None:
                raise BudgetError(f"line {indices[0] + 1}: instance {tokens[0]} names no subcircuit")
            if device in defined or device in PLAIN:
                continue
            if device not in MISMATCHED:
                raise BudgetError(f"line {indices[0] + 1}: {tokens[0]} calls {device}, which is neither a cell "
                                  "of the netlist nor a kit device whose mismatch is known here")
            if keeps(device, blocks[-1] if blocks else ""):
                kept += 1
            else:
                switch_off(lines, indices)
                off += 1
    if blocks:
        raise BudgetError(f".subckt {blocks[-1]} has no .ends")
    if not kept:
        raise BudgetError(f"class {name} has no device in the netlist")
    return "\n".join(lines) + "\n", kept, off


def run_class(name, environ=os.environ, options=()):
    if name not in CLASSES:
        raise BudgetError(f"no class {name!r}; the classes are {', '.join(CLASSES)}")
    netlist = environ.get("SIGNOFF_NETLIST")
    directory = environ.get("SIGNOFF_DIR")
    if not netlist or not directory:
        raise BudgetError("not run by signoff: SIGNOFF_NETLIST or SIGNOFF_DIR unset")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the netlist: {error}") from None

    text, kept, off = rewrite(text, name)
    copy = Path(directory) / f"cells_{name}.spice"
    copy.write_text(text)
    print(f"mismatch_budget: class {name} keeps mismatch on {kept} kit instances, {off} switched off, in {copy}",
          file=sys.stderr)

    done = subprocess.run([sys.executable, str(MODEL), "--trim-only", *options],
                          env=dict(environ, SIGNOFF_NETLIST=str(copy)))
    return done.returncode


# SUMMARY
def read_figure(log):
    """The untrimmed error that one sample's run printed."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {log}: {error}") from None
    values = re.findall(rf"(?m)^\s*{FIGURE}\s*=\s*(\S*)\s*$", text)
    if not values:
        raise BudgetError(f"{log}: no {FIGURE}")
    if len(values) > 1:
        raise BudgetError(f"{log}: {FIGURE} printed {len(values)} times")
    if not NUMBER.fullmatch(values[0]) or not math.isfinite(float(values[0])):
        raise BudgetError(f"{log}: {FIGURE} = {values[0]} is no number")
    return float(values[0])


def sample_logs(runs, name):
    """command.log of every sample of a class, in the order of the samples."""
    folder = Path(runs) / name / "spec" / f"budget_{name}"
    if not folder.is_dir():
        raise BudgetError(f"no run of class {name}: {folder} is missing")

    def number(path):
        return int(re.search(r"sample_(\d+)$", path.name)[1])

    samples = sorted((path for path in folder.iterdir() if re.search(r"sample_\d+$", path.name)), key=number)
    return [path / "command.log" for path in samples]


def sigma(values):
    if len(values) < 2:
        raise BudgetError(f"a spread needs two samples or more, not {len(values)}")
    return statistics.stdev(values)


def summary(runs, names, samples):
    lines = []
    for name in names:
        if name not in CLASSES:
            raise BudgetError(f"no class {name!r}; the classes are {', '.join(CLASSES)}")
        logs = sample_logs(runs, name)
        if samples is not None and len(logs) != samples:
            raise BudgetError(f"class {name} has {len(logs)} samples, not {samples}")
        values = [read_figure(log) for log in logs]
        lines.append(f"{name:<13} sigma {sigma(values):.4f} C  {len(values)} samples")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["summary"]:
        parser = argparse.ArgumentParser(prog="mismatch_budget.py summary",
                                         description="one-sigma spread of the untrimmed error of each class")
        parser.add_argument("runs", help="folder holding one signoff run folder for each class")
        parser.add_argument("classes", nargs="*", default=list(CLASSES))
        parser.add_argument("--samples", type=int, help="samples each class must have")
        args = parser.parse_intermixed_args(argv[1:])
        try:
            print("\n".join(summary(args.runs, args.classes, args.samples)))
        except BudgetError as error:
            print(f"mismatch_budget: {error}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", metavar="class", help=", ".join(CLASSES))
    parser.add_argument("options", nargs=argparse.REMAINDER, help="options of the model bench")
    args = parser.parse_args(argv)
    try:
        return run_class(args.name, options=args.options)
    except BudgetError as error:
        print(f"mismatch_budget: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
