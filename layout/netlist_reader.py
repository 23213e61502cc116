import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# DEVICES THE GENERATORS DRAW
# model: (terminal count, parameters that must be given)
KNOWN_MODELS = {
    "sg13_hv_nmos": (4, ("w", "l", "ng", "m")),
    "sg13_hv_pmos": (4, ("w", "l", "ng", "m")),
    "cap_cmim": (2, ("w", "l", "m")),
    "rhigh": (3, ("w", "l", "m", "b")),
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, model, nodes, params, line):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.params = params
        self.line = line

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nodes}, {self.params})"


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = {}


def parse_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    """Join continuation lines, drop comments and blank lines, keep the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue: {raw!r}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_instance(number, line):
    tokens = line.split()
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    assignments = [t for t in tokens[1:] if "=" in t]
    if not positional:
        raise NetlistError(f"line {number}: instance {name} has no model: {line!r}")
    first_assignment = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if any("=" not in t for t in tokens[first_assignment:]):
        raise NetlistError(f"line {number}: node after a parameter in {name}: {line!r}")

    model = positional[-1].lower()
    nodes = positional[:-1]
    if model not in KNOWN_MODELS:
        raise NetlistError(f"line {number}: {name} uses model {model!r}, which the generator does not draw")
    terminal_count, required = KNOWN_MODELS[model]
    if len(nodes) != terminal_count:
        raise NetlistError(f"line {number}: {name} ({model}) has {len(nodes)} nodes, expected {terminal_count}: {line!r}")

    params = {}
    for item in assignments:
        key, _, text = item.partition("=")
        key = key.lower()
        if not key or not text:
            raise NetlistError(f"line {number}: garbled parameter {item!r} in {name}")
        try:
            params[key] = parse_value(text)
        except ValueError:
            raise NetlistError(f"line {number}: parameter {key} of {name} is not a number: {text!r}") from None
    missing = [key for key in required if key not in params]
    if missing:
        raise NetlistError(f"line {number}: {name} ({model}) lacks {', '.join(missing)}")
    return Device(name, model, nodes, params, number)


def read_subckt(path, name):
    """The subcircuit NAME of a SPICE file, with every device checked."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    found = None
    current = None
    for number, line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"line {number}: .subckt {tokens[1]} inside {current.name}")
            current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t])
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            if current.name == name:
                found = current
            current = None
        elif word in (".end", ".include", ".lib", ".param", ".global"):
            continue
        elif word.startswith("."):
            raise NetlistError(f"line {number}: unexpected control line {line!r}")
        elif current is None:
            raise NetlistError(f"line {number}: device outside any subcircuit: {line!r}")
        elif word[0] != "x":
            raise NetlistError(f"line {number}: {line.split()[0]} is not a subcircuit instance of the kit: {line!r}")
        else:
            device = parse_instance(number, line)
            key = device.name.lower()
            if key in current.devices:
                raise NetlistError(f"line {number}: instance {device.name} appears twice")
            current.devices[key] = device
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    if found is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    return found
