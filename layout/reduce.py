"""Reduce an extracted integrator netlist for the whole-circuit benches.

Parallel transistor units of the same size between the same nets become one instance with m, and dummy
capacitors with both plates on one net and dummy transistors with all four terminals on one net are dropped. A wiring capacitance between two nets that is smaller than
the lumping threshold is moved to VSS at both of its nets; the rest is kept as extracted.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREA_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * scale.get(found.group(2) or "", 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nets[:-1], nets[-1], params


def reduce(text, lump=0.0):
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    kept, groups, dropped = [], OrderedDict(), 0
    for line in lines:
        if line[:1] in ("C", "c") and lump > 0:
            words = line.split()
            if len(words) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            name, first, second, value = words
            if "VSS" not in (first, second) and spice_number(value) < lump:
                kept.append(("line", f"{name}a {first} VSS {value}"))
                kept.append(("line", f"{name}b {second} VSS {value}"))
                continue
        if not line[:1] in ("X", "x"):
            kept.append(("line", line))
            continue
        name, nets, model, params = split_instance(line)
        if model == "cap_cmim" and len(nets) == 2 and nets[0] == nets[1]:
            dropped += 1
            continue
        if model not in MOS_MODELS:
            kept.append(("line", line))
            continue
        if len(nets) != 4 or "w" not in params or "l" not in params:
            raise NetlistError(f"unreadable transistor: {line}")
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if spice_number(params.get("m", "1")) != 1:
            raise NetlistError(f"transistor with m already set: {line}")
        drain, gate, source, bulk = nets
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        areas = {key: spice_number(params.get(key, "0")) for key in AREA_KEYS}
        if flipped:
            areas = {"ad": areas["as"], "as": areas["ad"], "pd": areas["ps"], "ps": areas["pd"]}
        key = (model, drain, gate, source, bulk, spice_number(params["w"]), spice_number(params["l"]))
        if key not in groups:
            groups[key] = {"name": name, "params": params, "areas": {k: 0.0 for k in AREA_KEYS}, "count": 0}
            kept.append(("mos", key))
        group = groups[key]
        group["count"] += 1
        for area in AREA_KEYS:
            group["areas"][area] += areas[area]

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        model, drain, gate, source, bulk = item[:5]
        count = group["count"]
        params = OrderedDict(group["params"])
        for area in AREA_KEYS:
            params[area] = f"{group['areas'][area] / count:.6g}"
        params["m"] = str(count)
        text_params = " ".join(f"{key}={value}" for key, value in params.items())
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {text_params}")
    merged = sum(group["count"] for group in groups.values()) - len(groups)
    return "\n".join(out) + "\n", merged, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("reduced", type=Path)
    parser.add_argument("--lump", type=float, default=0.0, help="coupling below this many fF goes to VSS")
    args = parser.parse_args(argv)
    try:
        text, merged, dropped = reduce(args.extracted.read_text(), args.lump * 1e-15)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.reduced.parent.mkdir(parents=True, exist_ok=True)
    args.reduced.write_text(f"* reduced by layout/reduce.py from {args.extracted}\n" + text)
    print(f"{args.reduced}: {merged} parallel units merged, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
