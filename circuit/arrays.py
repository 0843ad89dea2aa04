#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
UNIT = "cap_cmim w=8.11u l=8.11u"   # Cu, about 100 fF
BEGIN = "* CAPACITOR ARRAYS (written by circuit/arrays.py)"
END = "* END OF CAPACITOR ARRAYS"

# UNIT COUNTS
# Each array: name, role, units, and the top and bottom plates of its p and n sides.
ARRAYS = {
    "int_bp.sp": [
        ("c2", "C2, integrating, k = C1/C2", 49, ("vgn", "V1P"), ("vgp", "V1N")),
        ("cin", "Cin, input branch, DC gain Cin/C1", 9, ("rip", "lip"), ("rin", "lin")),
        ("c1", "C1, feedback branch", 9, ("r1p", "l1p"), ("r1n", "l1n")),
        ("cqa", "CQa, damping", 2, ("rqap", "lqap"), ("rqan", "lqan")),
        ("cqb", "CQb, damping cut in test mode", 10, ("rqbp", "lqbp"), ("rqbn", "lqbn")),
    ],
    "int_lp.sp": [
        ("c4", "C4, integrating, k = C3/C4", 49, ("wgn", "V2P"), ("wgp", "V2N")),
        ("c3", "C3, input branch", 9, ("r3p", "l3p"), ("r3n", "l3n")),
    ],
}


class ArrayError(RuntimeError):
    pass


def section(arrays):
    lines = [
        BEGIN,
        "* Every unit is an instance of its own, because the kit draws one mismatch sample per instance and copies",
        "* made with m would share it. Change the counts in the script and run it again.",
    ]
    for name, role, units, plus_side, minus_side in arrays:
        lines.append(f"* {role}: {units} units a side")
        for side, (top, bottom) in (("p", plus_side), ("n", minus_side)):
            lines += [f"x{name}{side}_{index} {top} {bottom} {UNIT}" for index in range(1, units + 1)]
    lines.append(END)
    return lines


def rewrite(text, arrays, where):
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise ArrayError(f"{where}: needs exactly one '{BEGIN}' and one '{END}' line")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise ArrayError(f"{where}: '{END}' comes before '{BEGIN}'")
    return "\n".join(lines[:start] + section(arrays) + lines[stop + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the capacitor arrays into the integrator netlists.")
    parser.add_argument("--check", action="store_true", help="only report netlists that differ from the counts")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)

    stale = []
    try:
        for file_name, arrays in ARRAYS.items():
            path = args.folder / file_name
            if not path.is_file():
                raise ArrayError(f"{path}: no such netlist")
            old = path.read_text()
            new = rewrite(old, arrays, path)
            if new != old:
                stale.append(path)
                if not args.check:
                    path.write_text(new)
    except ArrayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path in stale:
        print(f"{path}: {'differs from the counts' if args.check else 'written'}")
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
