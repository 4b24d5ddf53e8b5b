# ==============================================================================
# finish_netlist.py  name and trim Magic's front_end netlist
# ==============================================================================
"""Merges the parallel fingers of Magic's extraction into one device with
m, summing their drain and source areas and perimeters, gives each merged
device the name of the schematic device it matches, so that benches reach it as in the schematic
(xfe.xcore_xmai), and drops the dummies whose terminals are all one net.
A device that matches no schematic device, or one already taken, keeps
Magic's name and is reported; LVS is the check that judges it.

Magic keeps each rppd body as a node of its own that only capacitors touch,
which leaves the operating point singular. Its capacitance is split between
the resistor's two ends, as in a pi model of the line."""
import re
import sys
from pathlib import Path

MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def subckts(path):
    cells = {}
    name = None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = {"ports": words[2:], "devices": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            cells[name]["devices"].append(words)
    return cells


def device(words):
    """(name, model, nets, params) of an instance line."""
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value.lower()
        else:
            nets.append(word)
    model = nets.pop().lower()
    return words[0], model, nets, params


def signature(model, nets, params):
    nets = [n.upper() for n in nets]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        d, g, s, b = nets
        return (model, frozenset((d, s)), g, b, params["l"])
    if model == "rppd":
        return (model, frozenset(nets[:2]), params["l"])
    return (model, nets[0], nets[1], params["l"])


def flatten(cells, top):
    """Schematic devices of top with their paths, children's inner nets by
    their own names, as the layout labels them."""
    flat = []
    for words in cells[top]["devices"]:
        name, model, nets, params = device(words)
        if model in cells:
            binding = dict(zip([p.upper() for p in cells[model]["ports"]], nets))
            for child, cmodel, cnets, cparams in flatten(cells, model):
                mapped = [binding.get(n.upper(), n) for n in cnets]
                flat.append((f"{name}_{child}", cmodel, mapped, cparams))
        else:
            flat.append((name, model, nets, params))
    return flat


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge_fingers(lines):
    """One line a group of parallel MOS fingers of equal w and l, with m and
    the mean area and perimeter a finger; other lines pass unchanged.

    pre_layout=0 takes out the kit's allowance for overlap and fringe
    capacitance that a schematic needs, because the extraction holds it."""
    groups, order, others = {}, [], []
    for line in lines:
        name, model, nets, params = device(line.split())
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            others.append(line)
            continue
        d, g, s, b = [n.upper() for n in nets]
        key = (model, frozenset((d, s)), g, b, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "m": 0.0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        m = number(params.get("m", "1"))
        ad, as_, pd, ps = (number(params[k]) for k in ("ad", "as", "pd", "ps"))
        if d != group["nets"][0].upper():
            ad, as_, pd, ps = as_, ad, ps, pd
        group["m"] += m
        for k, v in (("ad", ad), ("as", as_), ("pd", pd), ("ps", ps)):
            group[k] += m * v
    merged = []
    for key in order:
        group = groups[key]
        m = group["m"]
        w, l = key[4], key[5]
        merged.append(f"{group['name']} {' '.join(group['nets'])} {key[0]} "
                      f"ad={group['ad'] / m * 1e12:.6g}p pd={group['pd'] / m * 1e6:.6g}u "
                      f"as={group['as'] / m * 1e12:.6g}p ps={group['ps'] / m * 1e6:.6g}u "
                      f"w={w} l={l} m={m:g} pre_layout=0")
    return merged + others


def resistor_bodies(ext):
    """body node -> the two end nets, from Magic's .ext file."""
    bodies = {}
    for line in Path(ext).read_text().splitlines():
        if line.startswith("device rsubckt"):
            nets = re.findall(r'"([^"]+)"', line)
            bodies[nets[1]] = (nets[2], nets[3])
    return bodies


def fold(caps, bodies):
    """Capacitor lines with every body node replaced by its two ends."""
    folded = {}
    for line in caps:
        _, a, b, value = line.split("$")[0].split()
        value = value.lower()
        scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(value[-1], 1.0)
        farads = float(value.rstrip("fap")) * scale
        ends = [bodies.get(a, (a,)), bodies.get(b, (b,))]
        share = farads / (len(ends[0]) * len(ends[1]))
        for x in ends[0]:
            for y in ends[1]:
                if x.upper() != y.upper():
                    key = tuple(sorted((x, y)))
                    folded[key] = folded.get(key, 0.0) + share
    return [f"C{i} {a} {b} {value * 1e15:.6g}f"
            for i, ((a, b), value) in enumerate(sorted(folded.items())) if value > 0]


def finish(extracted, ext, schematics, out):
    cells = {}
    for path in schematics:
        cells.update(subckts(path))
    order = cells["front_end"]["ports"]
    wanted = {}
    for name, model, nets, params in flatten(cells, "front_end"):
        key = signature(model, nets, params)
        if key in wanted:
            raise SystemExit(f"schematic devices {wanted[key]} and {name} look alike")
        wanted[key] = name

    kept, caps, names, dropped = [], [], set(), 0
    text = Path(extracted).read_text()
    body = [l for l in logical_lines(text) if not l.lower().startswith((".subckt", ".ends"))]
    header = next(l for l in logical_lines(text) if l.lower().startswith(".subckt"))
    if sorted(header.split()[2:]) != sorted(order):
        raise SystemExit(f"{extracted}: ports {header.split()[2:]} against {order}")
    devices = []
    for line in body:
        words = line.split()
        if words[0][0] in "cC":
            caps.append(line)
            continue
        name, model, nets, params = device(words)
        if model not in MODELS:
            raise SystemExit(f"{extracted}: unknown device {line}")
        if len(set(n.upper() for n in nets[:2 if model == "rppd" else 4])) == 1:
            dropped += 1
            continue
        devices.append(line)
    for line in merge_fingers(devices):
        name, model, nets, params = device(line.split())
        key = signature(model, nets, params)
        if key not in wanted or wanted[key] in names:
            print(f"{extracted}: {line} matches no schematic device left")
            kept.append(line)
            continue
        names.add(wanted[key])
        kept.append(re.sub(r"^\S+", wanted[key], line))
    missing = sorted(set(wanted.values()) - names)
    if missing:
        print(f"{extracted}: no device for {', '.join(missing)}")

    lines = ["* front_end, extracted by Magic (capacitance only), written by layout/finish_netlist.py",
             ".subckt front_end " + " ".join(order)]
    caps = fold(caps, resistor_bodies(ext))
    lines += kept + caps
    lines.append(".ends front_end")
    Path(out).write_text("\n".join(lines) + "\n")
    return len(names), dropped, len(caps)


if __name__ == "__main__":
    devices, dropped, caps = finish(sys.argv[1], sys.argv[3], sys.argv[4:], sys.argv[2])
    print(f"{sys.argv[2]}: {devices} devices, {caps} capacitors, {dropped} dummies dropped")
