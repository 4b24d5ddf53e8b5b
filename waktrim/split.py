# ==============================================================================
# split.py    mismatch switched off outside one device group
# ==============================================================================

import re

from waktrim.tables import MeasurementError

# Kit devices whose subcircuit takes the mm_ok instance parameter
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim"}

# Device groups of one slice: cell name and instance pattern
GROUPS = {
    "pairs":    [("preamp_latch", r"XM[AB][IR]")],
    "loads":    [("preamp_latch", r"XRL[PM]")],
    "cross":    [("preamp_latch", r"XMX[PM]")],
    "cascodes": [("preamp_latch", r"XMC[PM]")],
    "tails":    [("preamp_latch", r"XMT[AB]|XMS[AB]|XML[AB]\d*")],
    "dac":      [("trim_dac", r".*")],
    "latch":    [("regen_latch", r".*")],
}
REST = "rest"


# ------------------------------------------------------------------------------
# Netlist statements
# ------------------------------------------------------------------------------

def statements(lines):
    """Yield (first, last) line indices of every statement, joining '+' lines."""
    first = None
    for index, line in enumerate(lines):
        text = line.strip()
        if text.startswith("+") and first is not None:
            last = index
            continue
        if first is not None:
            yield first, last
        first, last = (index, index) if text and not text.startswith("*") else (None, None)
    if first is not None:
        yield first, last


def _words(lines, first, last):
    text = " ".join(line.split(";")[0].lstrip("+") for line in lines[first:last + 1])
    return text.split()


def device_model(words):
    """Kit model of an instance line, or None for anything else."""
    if not words or words[0][0] not in "xX":
        return None
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise MeasurementError(f"instance {words[0]} names no subcircuit")
    model = names[-1].lower()
    return model if model in KIT_DEVICES else None


# ------------------------------------------------------------------------------
# Group membership
# ------------------------------------------------------------------------------

def in_group(group, cell, instance):
    if group == REST:
        return not any(in_group(name, cell, instance) for name in GROUPS)
    if group not in GROUPS:
        raise MeasurementError(f"unknown device group '{group}'")
    return any(cell == group_cell and re.fullmatch(pattern, instance, re.IGNORECASE)
               for group_cell, pattern in GROUPS[group])


def switch_off(text, group):
    """Return the netlist with mm_ok=0 on every kit device outside group, and
    the (cell, instance) pairs that keep their mismatch."""
    lines = text.splitlines()
    kept = []
    cell = ""
    for first, last in list(statements(lines)):
        words = _words(lines, first, last)
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            continue
        if keyword == ".ends":
            cell = ""
            continue
        if device_model(words) is None:
            continue
        if any(word.lower().startswith("mm_ok=") for word in words):
            raise MeasurementError(f"{cell} {words[0]} already sets mm_ok")
        if in_group(group, cell, words[0]):
            kept.append((cell, words[0]))
            continue
        body, semicolon, comment = lines[last].partition(";")
        lines[last] = body.rstrip() + " mm_ok=0" + (" ;" + comment if semicolon else "")
    return "\n".join(lines) + "\n", kept
