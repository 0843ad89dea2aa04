"""Wiring capacitance of each p/n net pair in an extracted integrator, and their difference."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

LIMIT_PCT = 5.0

# Pairs whose names do not swap a final p and n, p side first.
NAMED_PAIRS = [("vgn", "vgp"), ("wgn", "wgp"), ("xota_xcore_x1", "xota_xcore_x2"), ("xota_xcore_zp", "xota_xcore_zn")]


class WiringError(ValueError):
    pass


def spice_number(text):
    try:
        return netlist.number(text)
    except netlist.NetlistError as error:
        raise WiringError(str(error)) from None


def wiring(text):
    """Total wiring capacitance (F) at each net: every extracted capacitor that touches it."""
    totals = {}
    nets = set()
    opened = closed = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            opened = True
            nets.update(words[2:])
        elif head == ".ends":
            closed = True
        elif head.startswith("x"):
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        elif head.startswith("r"):
            continue
        elif head.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"line {number}: unreadable capacitor: {line}")
            value = spice_number(words[3])
            if value < 0:
                raise WiringError(f"line {number}: negative capacitance: {line}")
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
            nets.update(words[1:3])
        else:
            raise WiringError(f"line {number}: not a device, capacitor or subcircuit line: {line}")
    if not (opened and closed):
        raise WiringError("no complete .subckt in the netlist")
    if not totals:
        raise WiringError("no wiring capacitance in the netlist")
    return {net: totals.get(net, 0.0) for net in nets}


def partner(net):
    """The n-side net of a p-side net, or None when the net is no p side."""
    for first, second in NAMED_PAIRS:
        if net == first:
            return second
        if net == second:
            return None
    for p, n in (("p", "n"), ("P", "N")):
        if net.endswith(p):
            return net[:-1] + n
    return None


def pairs(totals):
    """(p net, n net, p fF, n fF, difference in % of their mean) for every pair present, in name order."""
    found = []
    for net in sorted(totals):
        other = partner(net)
        if other is None or other not in totals:
            continue
        p, n = totals[net] * 1e15, totals[other] * 1e15
        mean = (p + n) / 2
        difference = 100.0 * (p - n) / mean if mean > 0 else 0.0
        found.append((net, other, p, n, difference))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    args = parser.parse_args(argv)

    worst = 0.0
    try:
        for path in args.netlists:
            if not path.is_file():
                raise WiringError(f"{path}: no such netlist")
            found = pairs(wiring(path.read_text()))
            if not found:
                raise WiringError(f"{path}: no p/n net pair")
            print(f"{path}: wiring capacitance of each p/n pair (fF), difference in % of their mean")
            for net, other, p, n, difference in found:
                flag = "" if abs(difference) <= LIMIT_PCT else f"  over {LIMIT_PCT:g} %"
                print(f"  {net:>16} {p:9.2f}  {other:<16} {n:9.2f}  {difference:+7.2f} %{flag}")
                worst = max(worst, abs(difference))
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"largest p/n difference: {worst:.2f} % (limit {LIMIT_PCT:g} %)")
    return 0 if worst <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
