import argparse
import re
import sys
from pathlib import Path

import numpy as np

from belpae import raw

KIT = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")
GROUND = {"0", "gnd"}
TOKEN = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")
INLINE_COMMENT = re.compile(r"(^|\s)(;|\$(\s|$)).*")


class StressError(Exception):
    pass


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []

    def content(self):
        return self.ports, [instance[:3] for instance in self.instances]


class Device:
    def __init__(self, name, kind, cell, nodes, where):
        self.name = name
        self.kind = kind
        self.cell = cell
        self.nodes = nodes
        self.where = where


def joined(path, top):
    """Lines of one file with continuations joined and comments dropped, as [where, text]."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise StressError(f"{path}: cannot read: {error.strerror}") from None
    found = []
    # The first line of the top deck is its title, whatever it holds.
    for number, line in enumerate(text.splitlines()[top:], 1 + top):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise StressError(f"{path}:{number}: continuation line with no line before it")
            found[-1][1] += " " + line[1:]
        else:
            found.append([f"{path}:{number}", line])
    return found


def statements(path, top=True, depth=0):
    """Logical lines of a deck and its includes, without control blocks or library sections."""
    if depth > 20:
        raise StressError(f"{path}: includes nest deeper than 20")
    skip = None
    for where, line in joined(Path(path), top):
        words = line.split()
        word = words[0].lower()
        if skip:
            skip = None if word == skip else skip
        elif word == ".control":
            skip = ".endc"
        elif word == ".lib" and len(words) == 2:
            skip = ".endl"
        elif word in (".include", ".inc"):
            if len(words) < 2:
                raise StressError(f"{where}: .include names no file")
            yield from statements(Path(path).parent / line.split(None, 1)[1].strip().strip("'\""), False, depth + 1)
        elif word == ".end":
            return
        else:
            yield where, line


def tokens(where, line):
    line = re.sub(r"\s*=\s*", "=", line)
    if line.count("{") != line.count("}") or line.count("'") % 2 or line.count('"') % 2:
        raise StressError(f"{where}: unbalanced braces or quotes: {line[:80]}")
    return TOKEN.findall(line)


def names(where, words):
    """The words before the parameters; every word after the first parameter must be one."""
    words = [word for word in words if word.lower() != "params:"]
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[first:]):
        raise StressError(f"{where}: cannot parse: {' '.join(words)[:80]}")
    return [word.lower() for word in words[:first]]


def parse(path):
    """Subcircuits of a deck by name, the top level under '', and its global nodes."""
    cells = {"": Cell("", [])}
    stack = [cells[""]]
    shared = set()
    for where, line in statements(path):
        words = tokens(where, line)
        word = words[0].lower()
        if word == ".subckt":
            header = names(where, words[1:])
            if not header:
                raise StressError(f"{where}: .subckt without a name")
            cell = Cell(header[0], header[1:])
            if header[0] in cells:
                cell.first = cells[header[0]]
            else:
                cells[header[0]] = cell
            stack.append(cell)
        elif word == ".ends":
            if len(stack) == 1:
                raise StressError(f"{where}: .ends without .subckt")
            cell = stack.pop()
            # ngspice keeps the first of two definitions, which is safe only when they agree.
            first = getattr(cell, "first", None)
            if first is not None and first.content() != cell.content():
                raise StressError(f"{where}: subcircuit {cell.name} defined twice, differently")
        elif word == ".global":
            shared |= {node.lower() for node in words[1:]}
        elif word[0] == "x" or (word[0] == "m" and any(part.lower() in KIT for part in words)):
            call = names(where, words)
            if len(call) < 2:
                raise StressError(f"{where}: cannot parse: {line[:80]}")
            stack[-1].instances.append((call[0], call[1:-1], call[-1], where))
    if len(stack) > 1:
        raise StressError(f"{path}: .subckt {stack[-1].name} has no .ends")
    return cells, shared


def devices(path):
    """Every kit MOS of a deck, flattened to ngspice's node names."""
    cells, shared = parse(path)
    found = []

    def walk(cell, prefix, outer, depth):
        if depth > 50:
            raise StressError(f"subcircuit {cell.name} nests deeper than 50")

        def net(node):
            if node in GROUND:
                return "0"
            return node if node in shared else outer.get(node, prefix + node)

        for name, nodes, model, where in cell.instances:
            nets = [net(node) for node in nodes]
            if model in KIT:
                if len(nets) != 4:
                    raise StressError(f"{where}: {name} has {len(nets)} nodes, {model} has d g s b")
                found.append(Device(prefix + name, KIT[model], cell.name or "top level", dict(zip("dgsb", nets)), where))
            elif model in cells:
                child = cells[model]
                if len(nets) != len(child.ports):
                    raise StressError(f"{where}: {name} has {len(nets)} nodes, {model} has {len(child.ports)}")
                walk(child, f"{prefix}{name}.", dict(zip(child.ports, nets)), depth + 1)

    walk(cells[""], "", {}, 0)
    return found


def stress(found, vectors, start=None, stop=None):
    """Largest terminal-pair voltage of each device, as (volts, pair, time, device)."""
    time = vectors["time"]
    keep = (time >= (-np.inf if start is None else start)) & (time <= (np.inf if stop is None else stop))
    if not keep.any():
        raise StressError(f"no point of the record lies between {start} and {stop} s")
    results = []
    for device in found:
        volts = {}
        for terminal, node in device.nodes.items():
            name = f"v({node})"
            if node != "0" and name not in vectors:
                raise StressError(f"{device.where}: {device.name} terminal {terminal}: no vector {name} in the raw file")
            volts[terminal] = np.zeros(keep.sum()) if node == "0" else vectors[name][keep]
            if not np.all(np.isfinite(volts[terminal])):
                raise StressError(f"{name} holds nan or inf")
        spans = {pair: np.abs(volts[pair[0]] - volts[pair[1]]) for pair in PAIRS}
        pair = max(PAIRS, key=lambda pair: spans[pair].max())
        index = np.argmax(spans[pair])
        results.append((spans[pair][index], pair, time[keep][index], device))
    return results


def worst(results, kind):
    """The most stressed device of a class."""
    of_kind = [result for result in results if result[3].kind == kind]
    if not of_kind:
        raise StressError(f"no sg13_{kind} device found in the netlist")
    return max(of_kind, key=lambda result: result[0])


def line(result):
    volts, pair, time, device = result
    return f"{device.name} in {device.cell}, {pair} {volts:.4f} V at {time * 1e9:.3f} ns"


def report(results, prefix=""):
    """lv_max_v and hv_max_v under prefix, then as # lines the worst device of each class and of each leaf cell."""
    worst_of = {kind: worst(results, kind) for kind in ("lv", "hv")}
    label = f"{prefix.rstrip('_')} " if prefix else ""
    lines = [f"{prefix}{kind}_max_v = {worst_of[kind][0]:.4f}" for kind in worst_of]
    lines += [f"# {label}{kind} worst: {line(worst_of[kind])}" for kind in worst_of]

    # worst of each leaf cell
    cells = {}
    for result in results:
        key = (result[3].cell, result[3].kind)
        cells[key] = max(cells.get(key, result), result, key=lambda result: result[0])
    for (cell, kind), result in sorted(cells.items(), key=lambda item: -item[1][0]):
        lines.append(f"# {label}cell {cell} {kind}: {line(result)}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m belpae.stress",
        description="Largest voltage across any terminal pair (dg ds db gs gb sb) of every sg13_lv and sg13_hv MOS "
                    "of a simulated deck, from the node voltages of its raw file. Prints lv_max_v and hv_max_v, "
                    "then as # lines the worst device of each class and of each leaf cell.")
    parser.add_argument("netlist", help="the simulated deck, with its includes relative to its folder")
    parser.add_argument("rawfile", help="ngspice raw file holding every terminal node of the devices")
    parser.add_argument("--from", dest="start", type=float, help="start of the window in ns (record start)")
    parser.add_argument("--to", dest="stop", type=float, help="end of the window in ns (record end)")
    options = parser.parse_args(arguments)
    try:
        results = stress(devices(options.netlist), raw.read(options.rawfile),
                         None if options.start is None else options.start * 1e-9,
                         None if options.stop is None else options.stop * 1e-9)
        lines = report(results)
    except (raw.RawError, StressError) as error:
        print(f"belpae.stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
