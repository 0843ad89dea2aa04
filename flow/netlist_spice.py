import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bodhBODH][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


# KIT CELLS
def read_cells(path):
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and not words[0].startswith("*"):
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_outputs(path):
    outputs = {}
    cell = pin = None
    pattern = re.compile(r'\b(cell|pin)\s*\(\s*"?(\w+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    for match in pattern.finditer(Path(path).read_text()):
        group, name, direction = match.groups()
        if group == "cell":
            cell, pin = name, None
            outputs[cell] = set()
        elif group == "pin":
            pin = name
        elif cell and pin and direction == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path}: no cell found")
    return outputs


# VERILOG
def tokens(text):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def name_of(token):
    return token[1:] if token.startswith("\\") else token


def split_statements(words):
    statement = []
    for word in words:
        if word == ";":
            yield statement
            statement = []
        elif word == "endmodule":
            if statement:
                raise NetlistError(f"statement not closed before endmodule: {' '.join(statement)}")
            yield [word]
        else:
            statement.append(word)
    if statement:
        raise NetlistError(f"statement not closed: {' '.join(statement)}")


def declared_names(words):
    msb = lsb = None
    if words[:1] == ["["]:
        if len(words) < 5 or words[2] != ":" or words[4] != "]":
            raise NetlistError(f"unread range: {' '.join(words)}")
        msb, lsb = int(words[1]), int(words[3])
        words = words[5:]
    names = [name_of(word) for word in words[0::2]]
    identifiers = all(re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", word) for word in words[0::2])
    if not words or len(words) % 2 == 0 or not identifiers or set(words[1::2]) - {","}:
        raise NetlistError(f"unread declaration: {' '.join(words)}")
    bits = []
    for name in names:
        if msb is None:
            bits.append(name)
        else:
            step = -1 if msb >= lsb else 1
            bits.extend(f"{name}[{index}]" for index in range(msb, lsb + step, step))
    return names, bits


def connection(words, nets, where):
    if len(words) == 1 and name_of(words[0]) in nets:
        return name_of(words[0])
    if len(words) == 4 and words[1] == "[" and words[3] == "]" and words[2].isdigit():
        bit = f"{name_of(words[0])}[{words[2]}]"
        if bit in nets:
            return bit
    raise NetlistError(f"{where}: unread or undeclared net '{' '.join(words)}'")


def read_instance(words, nets):
    cell, instance = words[0], name_of(words[1])
    where = f"{instance} ({cell})"
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise NetlistError(f"{where}: unread instance")
    pins = {}
    body = words[3:-1]
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise NetlistError(f"{where}: only named connections are read")
        pin = body[position + 1]
        close = body.index(")", position + 3)
        if pin in pins:
            raise NetlistError(f"{where}: pin {pin} connected twice")
        if close == position + 3:
            raise NetlistError(f"{where}: pin {pin} is unconnected")
        pins[pin] = connection(body[position + 3:close], nets, where)
        position = close + 1
    return cell, instance, pins


def read_verilog(path):
    statements = list(split_statements(tokens(Path(path).read_text())))
    if not statements or statements[0][:1] != ["module"]:
        raise NetlistError(f"{path}: no module")
    header = statements[0]
    if header[-1:] == [")"] and "(" in header:
        order = [name_of(word) for word in header[header.index("(") + 1:-1] if word != ","]
    else:
        order = []
    module = {"name": name_of(header[1]), "order": order, "ports": {}, "instances": []}
    nets = set()
    ended = False
    for words in statements[1:]:
        if ended:
            raise NetlistError(f"{path}: more than one module")
        keyword = words[0]
        if keyword == "endmodule":
            ended = True
        elif keyword in ("input", "output", "inout"):
            names, bits = declared_names(words[1:])
            for name in names:
                module["ports"][name] = [bit for bit in bits if bit == name or bit.startswith(name + "[")]
            nets.update(bits)
        elif keyword == "wire":
            nets.update(declared_names(words[1:])[1])
        elif keyword in ("assign", "supply0", "supply1", "reg", "tri"):
            raise NetlistError(f"{path}: '{keyword}' is not read")
        else:
            module["instances"].append(read_instance(words, nets))
    if not ended:
        raise NetlistError(f"{path}: no endmodule")
    if sorted(module["order"]) != sorted(module["ports"]):
        raise NetlistError(f"{path}: the module's port list and its declarations differ")
    return module


# SPICE
def node(bit):
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]", r"_\1", bit))


def claim(names, name, kind):
    if names.setdefault(node(name).lower(), name) != name:
        raise NetlistError(f"{kind} {name} and {names[node(name).lower()]} fall on one SPICE name")


def write_spice(module, cells, outputs, source):
    ports = list(SUPPLIES) + [bit for name in module["order"] for bit in module["ports"][name]]
    names = {}
    instances = {}
    lines = []
    for cell, instance, pins in module["instances"]:
        if cell not in cells:
            raise NetlistError(f"{instance}: unknown cell {cell}")
        if cells[cell]["devices"] == 0:
            continue
        signals = [pin for pin in cells[cell]["pins"] if pin not in SUPPLIES]
        extra = sorted(set(pins) - set(signals))
        if extra:
            raise NetlistError(f"{instance} ({cell}): no pin {', '.join(extra)} on the cell")
        # The clock tree's dummy loads leave their outputs open, so an open output gets a node of its own.
        if cell not in outputs:
            raise NetlistError(f"{instance}: {cell} is not in the Liberty")
        missing = [pin for pin in signals if pin not in pins and pin not in outputs[cell]]
        if missing:
            raise NetlistError(f"{instance} ({cell}): pin {', '.join(missing)} is unconnected")
        for pin in signals:
            if pin not in pins:
                pins[pin] = f"{instance}_{pin}"
        connected = [pin if pin in SUPPLIES else node(pins[pin]) for pin in cells[cell]["pins"]]
        for pin in signals:
            claim(names, pins[pin], "nets")
        claim(instances, instance, "instances")
        lines.append(f"x{node(instance)} {' '.join(connected)} {cell}")
    for bit in ports[len(SUPPLIES):]:
        if node(bit).lower() not in names:
            raise NetlistError(f"port {bit} reaches no cell")
    return "\n".join([
        f"* Generated by flow/netlist_spice.py from the flow's final netlist {source}; not to be edited",
        f".subckt {module['name']} {' '.join(node(bit) for bit in ports)}",
        *lines,
        f".ends {module['name']}",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="Write a routed Verilog netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--liberty", required=True, help="a Liberty of the same cells, for pin directions")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        spice = write_spice(read_verilog(args.verilog), read_cells(args.cells), read_outputs(args.liberty),
                            Path(args.verilog).name)
    except (NetlistError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
