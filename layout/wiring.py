"""Wiring capacitance of each p and n net pair of a drawn integrator, read from its extracted netlist."""

import argparse
import sys
from pathlib import Path

import netlist

LIMIT = 5.0             # percent, p against n
DIFFERENTIAL = (("INP", "INN"), ("OUTP", "OUTN"))


class WiringError(ValueError):
    pass


def mirror_pairs(subcircuits, cell):
    """(p net, n net) of a cell, from its own subcircuits' instances named ...p and ...n (the switches) and from
    its OTA's and CMFB's inputs and outputs. The test logic is left out."""
    if cell not in subcircuits:
        raise WiringError(f"no subcircuit {cell}")
    instances = {}
    for words in subcircuits[cell][2]:
        if words[0][0].lower() == "x":
            instances[words[0]] = ([word for word in words[1:-1] if "=" not in word], words[-1])
    pairs = set()
    for name, (nets, model) in instances.items():
        if model not in subcircuits:
            continue
        if name[-1] == "p" and name[:-1] + "n" in instances:
            twin, twin_model = instances[name[:-1] + "n"]
            if twin_model == model:
                pairs |= {(a, b) for a, b in zip(nets, twin) if a != b}
        ports = dict(zip(subcircuits[model][1], nets))
        for p, n in DIFFERENTIAL:
            if p in ports and n in ports:
                # the OTA's inverting input sits on the p side, beside OUTP
                pairs.add((ports[n], ports[p]) if p == "INP" else (ports[p], ports[n]))
    unique = {}
    for a, b in sorted(pairs):
        unique.setdefault(tuple(sorted((a, b))), (a, b))
    partner = {}
    for a, b in unique.values():
        for net, other in ((a, b), (b, a)):
            if partner.setdefault(net, other) != other:
                raise WiringError(f"{net} mirrors to both {partner[net]} and {other}")
    return sorted(unique.values())


def wiring(text):
    """Total wiring capacitance of every net (F), from the C elements of an extracted netlist."""
    total = {}
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError("no .subckt in the netlist")
    for line in lines:
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) != 4:
            raise WiringError(f"unreadable capacitor: {line}")
        try:
            value = netlist.number(words[3])
        except netlist.NetlistError as error:
            raise WiringError(str(error)) from None
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    return total


def compare(total, pairs):
    """[(p, n, p fF, n fF, difference in % of their mean)]; a net with no wiring is an error."""
    rows = []
    for p, n in pairs:
        for net in (p, n):
            if net not in total:
                raise WiringError(f"net {net} has no wiring in the extraction")
        first, second = total[p] * 1e15, total[n] * 1e15
        rows.append((p, n, first, second, 200 * (first - second) / (first + second)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path, nargs="+")
    args = parser.parse_args(argv)
    try:
        pairs = mirror_pairs(netlist.read_subcircuits(args.schematic), args.cell)
        rows = compare(wiring(args.extracted.read_text()), pairs)
    except (OSError, netlist.NetlistError, WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"error: {args.cell} has no p and n pairs", file=sys.stderr)
        return 1
    worst = max(abs(row[4]) for row in rows)
    for p, n, first, second, difference in rows:
        flag = "  over the limit" if abs(difference) > LIMIT else ""
        print(f"{args.cell}.{p}_{n}_pct = {difference:+.2f}  ({first:.1f} fF against {second:.1f} fF){flag}")
    print(f"{args.cell}.worst_pn_pct = {worst:.2f}")
    return 1 if worst > LIMIT else 0


if __name__ == "__main__":
    sys.exit(main())
