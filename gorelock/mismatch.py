# =============================================================================
# mismatch.py    per-device threshold mismatch at fixed seeds
# =============================================================================
import math
import re

import numpy as np

from .measure import MeasureError

VT_SIGMA      = 29e-3         # V, threshold sigma of one fin at 20 nm
SIGMA_LENGTH  = 20e-9

_TRANSISTOR = re.compile(r"(?i)^N\S*\s")
_INSTANCE   = re.compile(r"(?i)^X\S*\s")
_COMMENT    = re.compile(r"\s\$")
_NFIN       = re.compile(r"(?i)\bnfin\s*=\s*(\d+)(?=\s|$)")
_LENGTH     = re.compile(r"(?i)(?:^|\s)l\s*=\s*((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(n|u)?(?=\s|$)")


def threshold_sigma(nfin, channel):
    """Threshold sigma of a device from the Pelgrom coefficient over 70 nm of
    effective width a fin (Gorelock architecture, section 7)."""
    if nfin < 1 or not channel > 0:
        raise MeasureError(f"no threshold sigma for nfin={nfin}, l={channel}")
    return VT_SIGMA / math.sqrt(nfin * channel / SIGMA_LENGTH)


def subckt(netlist, name):
    """Text of one subcircuit, from its .subckt line to its .ends line."""
    pattern = rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*"
    match = re.search(pattern, netlist)
    if not match:
        raise MeasureError(f"the netlist holds no {name} subcircuit")
    return match.group(0)


def length(line):
    match = _LENGTH.search(line)
    if not match:
        raise MeasureError(f"no length on device line: {line.strip()}")
    scale = {"n": 1e-9, "u": 1e-6, None: 1.0}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale


def fins(line):
    match = _NFIN.search(line)
    if not match:
        raise MeasureError(f"no fin count on device line: {line.strip()}")
    return int(match.group(1))


def _has_transistors(netlist, name, seen=()):
    try:
        body = subckt(netlist, name)
    except MeasureError:
        return False
    for line in body.splitlines()[1:]:
        if _TRANSISTOR.match(line):
            return True
        if _INSTANCE.match(line):
            called = _COMMENT.split(line)[0].split()[-1]
            if called not in seen and _has_transistors(netlist, called, seen + (name,)):
                return True
    return False


def _drawn(netlist, name, generator, copies, tag):
    """Lines of subcircuit `name` with a delvtrand on every transistor. A
    called subcircuit that holds transistors (a kit cell) gets its own
    renamed copy for each instance, added to `copies`."""
    lines = []
    for line in subckt(netlist, name).splitlines():
        if _TRANSISTOR.match(line):
            body, *comment = _COMMENT.split(line, maxsplit=1)
            sigma = threshold_sigma(fins(body), length(body))
            line = f"{body.rstrip()} delvtrand={generator.normal(0.0, sigma):.6e}"
            if comment:
                line += " $" + comment[0]
        elif _INSTANCE.match(line):
            fields = _COMMENT.split(line)[0].split()
            called = fields[-1]
            if _has_transistors(netlist, called):
                copy = f"{called}__{tag}_{fields[0]}".lower()
                text = "\n".join(_drawn(netlist, called, generator, copies, f"{tag}_{fields[0]}"))
                copies.append(re.sub(rf"(?i)^(\.subckt\s+){re.escape(called)}\b", rf"\g<1>{copy}", text, count=1)
                              .rsplit("\n", 1)[0] + f"\n.ends {copy}")
                line = " ".join(fields[:-1] + [copy])
        lines.append(line)
    return lines


def with_mismatch(netlist, seed, cells=("integral_dac",)):
    """The netlist with a delvtrand drawn for every transistor of the named
    subcircuits, and of the kit cells they call, in the order given and from
    one generator seeded with `seed`.

    A positive delvtrand lowers the threshold of both types in this model
    version, which does not matter for a symmetric distribution.
    """
    generator = np.random.default_rng(seed)
    copies = []
    for name in cells:
        body = subckt(netlist, name)
        netlist = netlist.replace(body, "\n".join(_drawn(netlist, name, generator, copies, name)))
    if copies:
        netlist = netlist.rstrip("\n") + "\n\n" + "\n\n".join(copies) + "\n"
    return netlist
