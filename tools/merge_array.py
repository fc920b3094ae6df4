"""Merge Magic's unit-by-unit extraction of tca_array into one kit device per node and type.

    python3 tools/merge_array.py EXTRACTED OUT [SCHEMATIC]
        (default SCHEMATIC netlist/tca_array.spice; `make extracted` runs it on
         build/extracted/tca_array.spice -> build/extracted/tca_array_merged.spice)

Magic's C-only extraction gives each drawn finger as a device (w = one finger) and the wiring as
capacitors between the nets. Each schematic device (one per node and type, the unit's w, l, ng with
m = n_i) takes every extracted finger of its model and l whose gate, drain/source pair and bulk are its
own; their widths must add up to w m. It is written back as one kit device with the finger's w and l, ng = 1 and m = the
node's finger count (2 n_i NMOS, 4 n_i PMOS fingers: one mismatch draw whose sigma / sqrt(m w l) equals
the schematic's sigma / sqrt(n_i w l) of the unit), with the fingers' junction areas and perimeters
summed per net and divided by m (ad, pd on the schematic's drain net; as, ps on its source net), and the
fingers' other instance parameters (pre_layout=0) where all agree. Fingers with every terminal on one net (the dummy units) carry no current and are left out.
Every capacitor is kept as it is. Port order and subcircuit name are the schematic's. Anything else, a
finger that no schematic device takes, a schematic device without fingers, or widths that do not add
up, is an error.
"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def value(text):
    """A SPICE number with an optional scale suffix ('0.57p', '4u', '1.2e-15', '3meg')."""
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def lines(path):
    """Logical lines of a SPICE file: continuations joined, comments and blanks dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError(f"{path}: continuation line with nothing before it")
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def device(tokens, where):
    """An X line of a kit MOS: name, nets (d g s b), model and parameters."""
    params, nets = {}, []
    for tok in tokens[1:]:
        if "=" in tok:
            key, val = tok.split("=", 1)
            params[key.lower()] = val
        else:
            nets.append(tok)
    if len(nets) != 5:
        raise ValueError(f"{where}: expected d g s b model in {' '.join(tokens)!r}")
    return {"name": tokens[0], "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3], "model": nets[4].lower(),
            "params": params}


def read_netlist(path):
    """(subckt name, ports, devices, capacitor lines) of a one-subcircuit SPICE file."""
    name, ports, devices, caps, ended = None, None, [], [], False
    for line in lines(path):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ValueError(f"{path}: more than one subcircuit")
            name, ports = tokens[1], tokens[2:]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            if head.startswith("."):
                continue
            raise ValueError(f"{path}: element outside the subcircuit: {line!r}")
        elif head.startswith("x"):
            devices.append(device(tokens, path))
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise ValueError(f"{path}: capacitor line not 'C a b value': {line!r}")
            value(tokens[3])
            caps.append(tokens)
        else:
            raise ValueError(f"{path}: unexpected line {line!r}")
    if name is None or not ended:
        raise ValueError(f"{path}: no complete .subckt")
    return name, ports, devices, caps


def merge(schematic, extracted):
    """The merged netlist text and a summary dict."""
    s_name, s_ports, s_devs, _ = read_netlist(schematic)
    e_name, e_ports, e_devs, caps = read_netlist(extracted)
    if e_name != s_name or sorted(e_ports) != sorted(s_ports):
        raise ValueError(f"extracted {e_name} {e_ports} does not match schematic {s_name} {s_ports}")
    groups = {d["name"]: [] for d in s_devs}
    dropped = 0
    for f in e_devs:
        if len({f["d"], f["g"], f["s"], f["b"]}) == 1:
            dropped += 1
            continue
        owners = [d for d in s_devs
                  if d["model"] == f["model"] and d["g"] == f["g"] and d["b"] == f["b"]
                  and {d["d"], d["s"]} == {f["d"], f["s"]}
                  and abs(value(d["params"]["l"]) - value(f["params"]["l"])) < 1e-12]
        if len(owners) != 1:
            raise ValueError(f"extracted finger {f['name']} ({f['model']} d={f['d']} g={f['g']} s={f['s']} "
                             f"b={f['b']}) matches {len(owners)} schematic devices")
        groups[owners[0]["name"]].append(f)
    body = []
    for d in s_devs:
        fingers = groups[d["name"]]
        p = d["params"]
        m = int(round(value(p.get("m", "1"))))
        w_total = sum(value(f["params"]["w"]) for f in fingers)
        if not fingers or abs(w_total - value(p["w"]) * m) > 1e-9 * value(p["w"]) * m:
            raise ValueError(f"{d['name']}: extracted width {w_total:.4g} m against w m = {value(p['w']) * m:.4g} m "
                             f"({len(fingers)} fingers)")
        # one kit device per finger size, m = the node's finger count: the kit's model treats ng fingers
        # of one instance otherwise than separate fingers (node gm 3.2% apart with w = 4u ng = 2
        # m = n_i, `signoff sim signoff/tca_array.toml merge --corner tt`), and the fingers are what is
        # drawn; sigma / sqrt(m w l) stays the schematic's, since w_finger x fingers = w x n_i
        widths = {f["params"]["w"] for f in fingers}
        lengths = {f["params"]["l"] for f in fingers}
        if len(widths) != 1 or len(lengths) != 1:
            raise ValueError(f"{d['name']}: fingers of unequal size {sorted(widths)} {sorted(lengths)}")
        sizes = f"w={widths.pop()} l={lengths.pop()} ng=1"
        # other instance parameters the extraction sets (pre_layout=0: no estimated layout parasitics in
        # the kit's model, since they are drawn), carried over when every finger agrees
        for key in sorted(set().union(*(f["params"] for f in fingers)) - {"w", "l", "ng", "m", "ad", "as", "pd", "ps"}):
            vals = {f["params"].get(key) for f in fingers}
            if len(vals) != 1 or None in vals:
                raise ValueError(f"{d['name']}: fingers differ in {key}: {sorted(map(str, vals))}")
            sizes += f" {key}={vals.pop()}"
        junction = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for f in fingers:
            fp = f["params"]
            for side, area, perim in (("d", "ad", "pd"), ("s", "as", "ps")):
                on_drain = f[side] == d["d"]
                junction["ad" if on_drain else "as"] += value(fp.get(area, "0"))
                junction["pd" if on_drain else "ps"] += value(fp.get(perim, "0"))
        count = len(fingers)
        areas = " ".join(f"{k}={junction[k] / count:.6g}" for k in ("ad", "as", "pd", "ps"))
        body.append(f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} {sizes} m={count} {areas}")
    cap_total = sum(value(c[3]) for c in caps)
    text = "\n".join(
        [f"* {s_name}: Magic's extraction with each node's units merged into one kit device per type",
         f"* (tools/merge_array.py; generated, do not edit). {len(e_devs) - dropped} fingers into {len(s_devs)} "
         f"devices, {dropped} shorted dummy fingers left out, {len(caps)} capacitors kept ({cap_total * 1e15:.6g} fF).",
         f".subckt {s_name} {' '.join(s_ports)}"] + body + [" ".join(c) for c in caps] + [f".ends {s_name}", ""])
    return text, {"devices": len(s_devs), "fingers": len(e_devs) - dropped, "dropped": dropped,
                  "caps": len(caps), "cap_total": cap_total}


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    schematic = argv[3] if len(argv) == 4 else "netlist/tca_array.spice"
    text, info = merge(schematic, argv[1])
    Path(argv[2]).write_text(text)
    print(f"merged {info['fingers']} fingers into {info['devices']} devices ({info['dropped']} dummy fingers "
          f"dropped), {info['caps']} capacitors, {info['cap_total'] * 1e15:.6g} fF -> {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
