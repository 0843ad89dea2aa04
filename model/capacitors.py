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


def read_netlist(path, names):
    """Capacitance of each named cap_cmim from its p-side instance (xc<name>p), w, l and m."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    totals = {name: 0.0 for name in names}
    found = set()
    for line in logical_lines(path):
        words = line.split()
        instance = words[0].lower()
        for name in names:
            if instance != f"xc{name}p":
                continue
            if "cap_cmim" not in [word.lower() for word in words]:
                raise NetlistError(f"{path}: {words[0]} is not a cap_cmim")
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                width, length = spice_number(params["w"]), spice_number(params["l"])
            except KeyError:
                raise NetlistError(f"{path}: {words[0]} has no w or l") from None
            multiplier = spice_number(params.get("m", "1"))
            totals[name] += cmim_capacitance(width, length, multiplier)
            found.add(name)
    missing = [f"xc{name}p" for name in names if name not in found]
    if missing:
        raise NetlistError(f"{path}: no {', '.join(missing)}")
    return totals


def read_capacitors(int_bp=INT_BP, int_lp=INT_LP):
    """Capacitors of both integrators in farads: cin, c1, c2, cqa, cqb, c3, c4."""
    bp = read_netlist(int_bp, BP_NAMES)
    lp = read_netlist(int_lp, LP_NAMES)
    return {
        "cin": bp["in"], "c1": bp["1"], "c2": bp["2"], "cqa": bp["qa"], "cqb": bp["qb"],
        "c3": lp["3"], "c4": lp["4"],
    }
