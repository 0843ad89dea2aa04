import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INT_BP = ROOT / "circuit" / "int_bp.sp"
INT_LP = ROOT / "circuit" / "int_lp.sp"

AREA_DENSITY = 1.5e-3       # F/m2, cap_cmim plate
EDGE_DENSITY = 40e-12       # F/m, cap_cmim perimeter

BP_NAMES = ("in", "1", "2", "qa", "qb")
LP_NAMES = ("3", "4")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
INSTANCE = re.compile(r"^xc([a-z0-9]+?)([pn])(?:_\d+)?$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * SCALE.get(match.group(2), 1.0) if match.group(2) else value


def cmim_capacitance(width, length, multiplier=1):
    return multiplier * (AREA_DENSITY * width * length + EDGE_DENSITY * 2 * (width + length))


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_name(instance, names):
    """(name, side) of an array's unit instance, xc<name><side> or xc<name><side>_<index>; None for others."""
    match = INSTANCE.match(instance)
    if match and match.group(1) in names:
        return match.group(1), match.group(2)
    return None


def read_netlist(path, names):
    """Capacitance of each named cap_cmim array in farads: the sum of its p-side instances (w, l and m)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    totals = {(name, side): 0.0 for name in names for side in "pn"}
    found, seen = set(), set()
    for line in logical_lines(path):
        words = line.split()
        instance = words[0].lower()
        key = instance_name(instance, names)
        if key is None:
            continue
        if instance in seen:
            raise NetlistError(f"{path}: {words[0]} appears twice")
        seen.add(instance)
        if "cap_cmim" not in [word.lower() for word in words]:
            raise NetlistError(f"{path}: {words[0]} is not a cap_cmim")
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            width, length = spice_number(params["w"]), spice_number(params["l"])
        except KeyError:
            raise NetlistError(f"{path}: {words[0]} has no w or l") from None
        multiplier = spice_number(params.get("m", "1"))
        totals[key] += cmim_capacitance(width, length, multiplier)
        found.add(key)

    missing = [f"xc{name}{side}" for side in "pn" for name in names if (name, side) not in found]
    if missing:
        raise NetlistError(f"{path}: no {', '.join(missing)}")
    for name in names:
        plus, minus = totals[(name, "p")], totals[(name, "n")]
        if abs(plus - minus) > 1e-6 * max(plus, minus):
            raise NetlistError(f"{path}: xc{name}p holds {plus * 1e15:.2f} fF but xc{name}n {minus * 1e15:.2f} fF")
    return {name: totals[(name, "p")] for name in names}


def read_capacitors(int_bp=INT_BP, int_lp=INT_LP):
    """Capacitors of both integrators in farads: cin, c1, c2, cqa, cqb, c3, c4."""
    bp = read_netlist(int_bp, BP_NAMES)
    lp = read_netlist(int_lp, LP_NAMES)
    return {
        "cin": bp["in"], "c1": bp["1"], "c2": bp["2"], "cqa": bp["qa"], "cqb": bp["qb"],
        "c3": lp["3"], "c4": lp["4"],
    }
