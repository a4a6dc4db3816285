"""merge.py -- the capacitance-only extraction of a cell with its parallel MOS fingers merged.

    merge.py devices PEX SCHEMATIC OUT        merged devices, Magic's net names, no capacitors (for netgen)
    merge.py named PEX SCHEMATIC NETGEN OUT   the same with the schematic's net names (from netgen's
                                              printed net classes) and every capacitor of PEX

PEX is Magic's flat ext2spice netlist (hierarchy off), SCHEMATIC the cell's schematic netlist, whose
.subckt line gives the cell's name and its port order. MOS in parallel (same model, l, finger width,
gate, bulk, and drain and source in either order) become one device: w summed, ng the count of
fingers, ad, as, pd and ps summed with each finger turned to the group's drain. A finger keeps its
width, so the model's width effects stay those of the drawn fingers. A MOS with drain, gate, source
and bulk on one net (a shorted dummy) is dropped. Devices get pre_layout=0, as the extraction holds
their wiring. A net that only capacitors touch gets 1e15 ohm to ground, which ngspice needs.
Anything the script does not know stops it.
"""
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
OTHER = {"cap_cmim": 2, "rhigh": 3, "rsil": 3, "rppd": 3}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "a": 1e-18}


class Fail(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkga])?", text.lower())
    if not m:
        raise Fail(f"not a number: {text}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def lines_of(path):
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.split(" **")[0].strip()  # Magic's trailing remarks (**FLOATING)
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                out.append(line)
    return out


def subckt(path, name=None):
    """(name, ports, body lines) of the subcircuit NAME (the first one if None)."""
    body, head = [], None
    for line in lines_of(path):
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt" and head is None and (name is None or tok[1] == name):
            head = tok
        elif head is not None and low == ".ends":
            return head[1], head[2:], body
        elif head is not None:
            body.append(line)
    raise Fail(f"{path}: no complete .subckt {name or ''}".rstrip())


def parse(pex, name):
    """MOS, other devices and capacitors of the extraction."""
    _, ports, body = subckt(pex, name)
    mos, other, caps = [], [], []
    for line in body:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "C":
            if len(tok) != 4:
                raise Fail(f"{pex}: capacitor line not understood: {line}")
            caps.append((tok[1], tok[2], number(tok[3])))
            continue
        if kind != "X":
            raise Fail(f"{pex}: element not understood (C and X only): {line}")
        at = [i for i, t in enumerate(tok) if "=" not in t][-1]
        model, nodes = tok[at], tok[1:at]
        params = dict(t.split("=", 1) for t in tok[at + 1:])
        if model in MOS:
            if len(nodes) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= set(params):
                raise Fail(f"{pex}: MOS line not understood: {line}")
            if set(params) - {"w", "l", "ad", "as", "pd", "ps"}:
                raise Fail(f"{pex}: MOS with parameters beyond w, l, ad, as, pd, ps: {line}")
            mos.append((model, nodes, {k: number(v) for k, v in params.items()}))
        elif model in OTHER and len(nodes) == OTHER[model]:
            other.append((model, nodes, params))
        else:
            raise Fail(f"{pex}: device not understood: {line}")
    return ports, mos, other, caps


def merge(mos):
    """Parallel fingers as one device each; shorted dummies dropped. Returns (devices, dropped)."""
    groups, dropped = OrderedDict(), 0
    for model, (d, g, s, b), p in mos:
        if d == g == s == b:
            dropped += 1
            continue
        key = (model, round(p["l"] * 1e12), round(p["w"] * 1e12), g, b, frozenset((d, s)))
        if key not in groups:
            groups[key] = {"model": model, "d": d, "g": g, "s": s, "b": b, "l": p["l"], "finger": p["w"],
                           "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        m = groups[key]
        flip = d != s and d != m["d"]
        m["ng"] += 1
        m["ad"] += p["as"] if flip else p["ad"]
        m["as"] += p["ad"] if flip else p["as"]
        m["pd"] += p["ps"] if flip else p["pd"]
        m["ps"] += p["pd"] if flip else p["ps"]
    return list(groups.values()), dropped


def netgen_names(log):
    """Layout net -> schematic net and layout MOS -> schematic MOS, from the classes that netgen's
    'print' lists after a unique match (circuit 0 the layout)."""
    with open(log) as f:
        text = f.read()
    if "Circuits match uniquely" not in text:
        raise Fail(f"{log}: netgen found no unique match")
    classes, block = {"Net": {}, "Device": {}}, None
    for line in text.splitlines() + [""]:
        m = re.match(r"(Net|Device) class: count = (\d+);.*-- (.*)$", line)
        member = re.match(r"\s+(\S+)\s+\(circuit ([01])\) hash = ", line)
        if member and block is not None:
            block[3].append((int(member.group(2)), member.group(1)))
            continue
        if block is not None:
            kind, count, group, members = block
            side = dict(members)
            if group != "matching group" or count != 2 or len(members) != 2 or set(side) != {0, 1}:
                raise Fail(f"{log}: a {kind.lower()} class that is not one of each circuit: {members} ({group})")
            classes[kind][side[0]] = side[1]
            block = None
        if m:
            block = [m.group(1), int(m.group(2)), m.group(3).strip(), []]
    if not classes["Net"] or not classes["Device"]:
        raise Fail(f"{log}: no net or device classes printed")
    return classes["Net"], classes["Device"]


def fmt(value, unit):
    return f"{value / SCALE[unit]:.6g}{unit}"


def mos_line(m, net):
    d, g, s, b = (net(m[k]) for k in "dgsb")
    return (f"{m['name']} {d} {g} {s} {b} {m['model']} w={fmt(m['finger'] * m['ng'], 'u')} l={fmt(m['l'], 'u')} "
            f"ng={m['ng']} ad={fmt(m['ad'], 'p')} as={fmt(m['as'], 'p')} pd={fmt(m['pd'], 'u')} "
            f"ps={fmt(m['ps'], 'u')} pre_layout=0")


def main(argv):
    if len(argv) < 4 or argv[0] not in ("devices", "named") or len(argv) != (4 if argv[0] == "devices" else 5):
        raise Fail(__doc__.split("\n\n")[1])
    mode, pex, schematic = argv[0], argv[1], argv[2]
    cell, ports, wanted = subckt(schematic)
    drawn_ports, mos, other, caps = parse(pex, cell)
    missing = [p for p in ports if p not in drawn_ports]
    if missing or len(set(drawn_ports)) != len(ports):
        raise Fail(f"{pex}: ports {' '.join(drawn_ports)} are not the schematic's {' '.join(ports)}")
    if not mos:
        raise Fail(f"{pex}: no MOS")
    devices, dropped = merge(mos)
    for n, m in enumerate(devices):
        m["name"] = f"XM{n}"
    if mode == "devices":
        net = lambda x: x
    else:
        names, parts = netgen_names(argv[3])
        # each device named, and its drain and source turned, as in the schematic (the model is
        # symmetric; probes read alike); fingers that differ from the schematic's ng are listed
        schematic_mos = {tok[0].upper(): tok for tok in map(str.split, wanted) if len(tok) > 5 and tok[5] in MOS}
        differ = []
        for m in devices:
            paired = parts.get(f"{m['model']}:{m['name'][1:]}", "")
            tok = schematic_mos.get("X" + paired.partition(":")[2].upper())
            if not tok:
                raise Fail(f"{argv[3]}: netgen paired {m['name']} with no MOS of the schematic ({paired or 'none'})")
            m["name"] = tok[0]
            if tok[3] == names.get(m["d"]) and tok[1] == names.get(m["s"]) != tok[3]:
                m["d"], m["s"], m["ad"], m["as"], m["pd"], m["ps"] = m["s"], m["d"], m["as"], m["ad"], m["ps"], m["pd"]
            ng = dict(t.split("=", 1) for t in tok[6:] if "=" in t).get("ng", "1")
            if ng != str(m["ng"]):
                differ.append(f"{tok[0]} {m['ng']} (schematic {ng})")
        if differ:
            print(f"merged: fingers as drawn, not as the schematic's ng: {', '.join(differ)}")
        for p in ports:
            if names.get(p, p) != p:
                raise Fail(f"netgen paired the port {p} with {names[p]}")
        taken = set(names.values()) | set(ports)
        extra = {}

        def net(x):
            if x in names:
                return names[x]
            if x in ports:
                return x
            if x not in extra:
                word = "net_" + re.sub(r"\W+", "_", x).strip("_")
                while word in taken:
                    word += "_"
                extra[x] = word
                taken.add(word)
            return extra[x]
    out = [f"* {cell}, extracted by Magic (capacitance only), parallel fingers merged (layout/merge.py)",
           f"* {len(mos)} MOS as drawn: {dropped} shorted dummies dropped, {len(devices)} MOS after merging",
           f".subckt {cell} {' '.join(ports)}"]
    out += [mos_line(m, net) for m in devices]
    for n, (model, nodes, params) in enumerate(other):
        out.append(f"X{model[0].upper()}{n} {' '.join(map(net, nodes))} {model} "
                   + " ".join(f"{k}={v}" for k, v in params.items()))
    if mode == "named":
        wired = {net(x) for m in devices for x in (m["d"], m["g"], m["s"], m["b"])}
        wired |= {net(x) for _, nodes, _ in other for x in nodes}
        # sorted: Magic's order varies from run to run
        kept = sorted((*sorted((net(a), net(b))), f) for a, b, f in caps if net(a) != net(b) and f > 0)
        out += [f"C{n} {a} {b} {f:.6g}" for n, (a, b, f) in enumerate(kept)]
        loose = sorted({x for a, b, _ in kept for x in (a, b)} - wired - set(ports) - {"0"})
        out += [f"Rfloat{n} {x} 0 1e15" for n, x in enumerate(loose)]
        total = sum(f for *_, f in kept)
        print(f"merged: {len(mos)} MOS as drawn, {dropped} shorted dummies dropped, {len(devices)} after merging; "
              f"{len(other)} other devices, {total * 1e15:.1f} fF in {len(kept)} capacitors")
    out.append(f".ends {cell}")
    with open(argv[-1], "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (Fail, OSError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        sys.exit(1)
