# ==============================================================================
# decks.py    ngspice runs of command benches
# ==============================================================================

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from waktrim.tables import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    return value


def spiceinit(folder):
    kit = Path(setting("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        path = kit / f"{name}.osdi"
        if not path.exists():
            raise MeasurementError(f"{path}: missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text, outputs):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"{deck.name}: ngspice failed ({errors[0] if errors else result.returncode})")
    for output in outputs:
        if not (folder / output).exists():
            raise MeasurementError(f"{deck.name}: {output} was not written")


def run_decks(folder, decks, at_once=None):
    """Run (name, text, outputs) decks side by side, one ngspice each, at most
    at_once of them together (all where it is None).

    Every run is waited for, and the first failure is raised after all end.
    """
    if not decks:
        return
    with ThreadPoolExecutor(max_workers=at_once or len(decks)) as pool:
        runs = [pool.submit(ngspice, folder, *deck) for deck in decks]
        for run in runs:
            run.result()


def includes(header, netlist):
    return [f".include {header}", f".include {netlist}"]


def from_deck(path, header, netlist, replace=None, stop=None):
    """Return a project deck's circuit with the sign-off header and cells."""
    lines = Path(path).read_text().splitlines()
    out = [lines[0]] + includes(header, netlist)
    for line in lines[1:]:
        if stop and line.startswith(stop):
            break
        if line.startswith(".include $ROOT/spice/front_end.sp"):
            continue
        for old, new in (replace or {}).items():
            if line.startswith(old):
                line = new
        out.append(line.replace("$ROOT", str(ROOT)))
    return out
