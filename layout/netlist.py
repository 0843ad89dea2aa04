import re
from pathlib import Path

SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?$")
LEAVES = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")


class NetlistError(ValueError):
    pass


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params

    def um(self, key):
        return self.params[key] * 1e6

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nets})"


def number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        if not Path(path).is_file():
            raise NetlistError(f"{path}: no such netlist")
        for line in statements(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = (words[1], words[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = current
                current = None
            elif current is not None:
                current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(subcircuits, top):
    """Leaf devices of a subcircuit, m expanded into separate devices, nets named by their path."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, mapping):
        _, ports, body = subcircuits[name]
        for words in body:
            instance = words[0]
            if instance[0].lower() == "c":
                continue
            if instance[0].lower() != "x":
                raise NetlistError(f"{name}: element {instance} is not drawn")
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            model, nodes = nodes[-1], nodes[:-1]
            nets = [mapping.get(node, prefix + node) for node in nodes]
            path = prefix + instance
            if model in subcircuits:
                inner_ports = subcircuits[model][1]
                if len(inner_ports) != len(nets):
                    raise NetlistError(f"{path}: {len(nets)} nodes for {model} with {len(inner_ports)} ports")
                walk(model, path + ".", dict(zip(inner_ports, nets)))
                continue
            count = int(number(params.pop("m", "1")))
            values = {}
            for key, value in params.items():
                try:
                    values[key] = number(value)
                except NetlistError:
                    values[key] = value
            for copy in range(count):
                label = path if count == 1 else f"{path}[{copy}]"
                devices.append(Device(label, model, nets, values))

    walk(top, "", {port: port for port in subcircuits[top][1]})
    return devices
