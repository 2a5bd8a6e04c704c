import math
from collections import OrderedDict

# path to its resistor's ends
RESISTORS = OrderedDict([
    ("drain", ("D", "d_m2")),
    ("source_m2", ("x_m2", "X")),
    ("drain_m1", ("X", "x_m1")),
    ("source_m1", ("vss_m1", "VSS")),
    ("vg2", ("VG2", "vg2_m2")),
    ("gate", ("gate", "gate_m1")),
    ("inverter_vddd", ("VDDD", "vddd_inverter")),
    ("inverter_vss", ("vss_inverter", "VSS")),
    ("vddd_decap", ("VDDD", "vddd_decap")),
    ("niso_decap", ("NISO", "niso_decap")),
    ("vddd_return", ("vddd_return", "VSS")),
    ("vg2_return", ("vg2_return", "VSS")),
    ("niso_return", ("niso_return", "VSS")),
    ("rn_strap", ("NISO", "niso_rn")),
])

# device, model, gate, channel nets, body, port nets to inner nodes
RULES = [
    ("M2", "sg13_hv_nmos", "VG2", {"D", "X"}, "X", {"D": "d_m2", "VG2": "vg2_m2", "X": "x_m2"}),
    ("M1", "sg13_lv_nmos", "gate", {"X", "VSS"}, "VSS", {"X": "x_m1", "gate": "gate_m1", "VSS": "vss_m1"}),
    ("MP", "sg13_lv_pmos", "IN", {"VDDD", "gate"}, "VDDD", {"VDDD": "vddd_inverter"}),
    ("MN", "sg13_lv_nmos", "IN", {"VSS", "gate"}, "VSS", {"VSS": "vss_inverter"}),
]

# decap tiles' upper plates, port net to inner node
DECAPS = {"VDDD": "vddd_decap", "NISO": "niso_decap"}
# each bank's lower plates, by the upper plate's port net, to its return node
RETURNS = {"VDDD": "vddd_return", "VG2": "vg2_return", "NISO": "niso_return"}


class PathsError(ValueError):
    pass


def parse(text, where="paths"):
    found = OrderedDict()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise PathsError(f"{where}:{number}: expected a name and a value in ohm: {line.strip()}")
        name, text_value = words
        if name not in RESISTORS:
            raise PathsError(f"{where}:{number}: unknown path '{name}'")
        if name in found:
            raise PathsError(f"{where}:{number}: path '{name}' given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise PathsError(f"{where}:{number}: cannot read '{text_value}' as ohm") from None
        if not math.isfinite(value) or value <= 0:
            raise PathsError(f"{where}:{number}: path '{name}' must be a positive resistance, not {text_value}")
        found[name] = value
    missing = [name for name in RESISTORS if name not in found]
    if missing:
        raise PathsError(f"{where}: missing {', '.join(missing)}")
    return found


def read(path):
    try:
        with open(path) as source:
            return parse(source.read(), str(path))
    except OSError as error:
        raise PathsError(f"{path}: cannot read: {error.strerror}") from None


def same(a, b):
    return a.lower() == b.lower()


def rule_of(words, where):
    drain, gate, source, body, model = words[1:6]
    for rule in RULES:
        name, rule_model, rule_gate, channel, rule_body, _ = rule
        if same(model, rule_model) and same(gate, rule_gate):
            if {drain.lower(), source.lower()} != {net.lower() for net in channel} or not same(body, rule_body):
                raise PathsError(f"{where}: {words[0]} taken for {name} but wired {drain} {gate} {source} {body}")
            return rule
    raise PathsError(f"{where}: {words[0]} ({model}, gate {gate}) is none of M1, M2, MP and MN")


def place(lines, paths, models):
    """Devices rewired to inner nodes and the path resistors added before .ends."""
    subcircuits = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(subcircuits) != 1 or len(ends) != 1:
        raise PathsError(f"expected one subcircuit, found {len(subcircuits)} .subckt and {len(ends)} .ends")
    out = []
    matched = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 3 and words[3] == "cap_cmim":
            bank = next((net for net in RETURNS if same(net, words[1])), None)
            if bank is None:
                raise PathsError(f"line {number}: {words[0]} is a decap on {words[1]}, in no bank")
            if not same(words[2], "VSS"):
                raise PathsError(f"line {number}: {words[0]}'s lower plate is on {words[2]}, not VSS")
            words[2] = RETURNS[bank]
            if bank in DECAPS:
                words[1] = DECAPS[bank]
            matched.add(bank)
            out.append(" ".join(words))
        elif words and words[0][0] in "xX" and len(words) > 4 and same(words[4], "rppd"):
            ends = {words[1].lower(), words[2].lower()}
            if ends != {"niso", "vbat"}:
                raise PathsError(f"line {number}: {words[0]} is an rppd from {words[1]} to {words[2]}, not RN")
            words[1:3] = ["niso_rn" if same(net, "NISO") else net for net in words[1:3]]
            matched.add("RN")
            out.append(" ".join(words))
        elif words and words[0][0] in "xX" and len(words) > 5 and words[5] in models:
            device, _, _, _, _, inner = rule_of(words, f"line {number}")
            matched.add(device)
            nodes = {net.lower(): node for net, node in inner.items()}
            words[1:5] = [nodes.get(net.lower(), net) for net in words[1:5]]
            out.append(" ".join(words))
        elif words and words[0].lower() == ".ends":
            out += [f"R{name} {a} {b} {paths[name]:.6g}" for name, (a, b) in RESISTORS.items()]
            out.append(line)
        else:
            out.append(line)
    unmatched = [rule[0] for rule in RULES if rule[0] not in matched]
    unmatched += [f"a decap on {net}" for net in RETURNS if net not in matched]
    unmatched += ["RN"] if "RN" not in matched else []
    if unmatched:
        raise PathsError(f"no device for {', '.join(unmatched)}")
    return out
