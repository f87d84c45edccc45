# =============================================================================
# spice.py    ngspice runs and kit cells for the command benches
# =============================================================================
import os
import re
import resource
import subprocess
from pathlib import Path

from .measure import MeasureError, check_run

KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
ERROR_LINE  = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|no such vector|"
                         r"is not available|unable to open|undefined parameter|too (few|many) parameters|unknown subckt")


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------

def _subcircuits(text):
    found = {}
    for part in re.split(r"(?i)\n\.subckt\s", "\n" + text)[1:]:
        name = part.split(None, 1)[0]
        body = part[:re.search(r"(?im)^\.ends\b.*$", part).end()]
        found[name.lower()] = ".subckt " + body
    return found


def _for_ngspice(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*", "", line)
        if re.match(r"(?i)m\w*\s", line):
            line = "N" + line
            line = re.sub(r"(?i)\s+w=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_cells(names, netlist=None):
    """Kit subcircuits with all they call, with transistors renamed for OSDI."""
    if netlist is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasureError("PDK_ROOT is not set")
        netlist = Path(root) / KIT_NETLIST
    try:
        text = Path(netlist).read_text(errors="replace")
        library = _subcircuits(re.sub(r"\n\+\s*", " ", text))
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror or error}") from None

    wanted, done, texts = [name.lower() for name in names], set(), []
    while wanted:
        name = wanted.pop()
        if name in done:
            continue
        if name not in library:
            raise MeasureError(f"the kit has no cell {name}")
        done.add(name)
        text = library[name]
        texts.append(_for_ngspice(text))
        for called in re.findall(r"(?im)^x\S*\s.*?\s(\S+)\s*$", text):
            if called.lower() in library:
                wanted.append(called.lower())
    return "\n".join(texts)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name, minutes=40, raw=False):
    """Run a deck in batch mode in `folder` and return its log; fail on any error.

    With raw, the saved vectors go to NAME.raw, for decks that can't hold a
    control block.
    """
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if "SPICE_USERINIT_DIR" not in os.environ:
        raise MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would not load the device models")
    try:
        command = ["ngspice", "-b"] + (["-r", f"{name}.raw"] if raw else []) + [deck_path.name]
        done = subprocess.run(command, cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log_path.write_text(text)
    check_run(text)
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log_path}")
    if match := ERROR_LINE.search(text):
        line = text[match.start():].splitlines()[0]
        raise MeasureError(f"{name}: {line.strip()}; see {log_path}")
    return text
