import argparse
import sys
from collections import OrderedDict

# Magic writes each finger as a device of its own, about 600 in pa_core, which makes every
# transient run fifteen times slower. Identical fingers in parallel become one device with m.
# Fingers merged by m share one mismatch draw, which overstates pa_core's mismatch.
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    pass


def parameters(words, where):
    found = OrderedDict()
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise MergeError(f"{where}: cannot parse parameter '{word}'")
        found[name.lower()] = value
    return found


def device_key(words, where):
    """Model, gate, body, the drain-source pair in a fixed order and the parameters to match."""
    if len(words) < 6:
        raise MergeError(f"{where}: a kit device needs four nodes and a model")
    drain, gate, source, body, model = words[1:6]
    values = parameters(words[6:], where)
    if "m" in values:
        raise MergeError(f"{where}: the device already carries m")
    if source < drain:
        drain, source = source, drain
        values = OrderedDict((SWAPPED.get(name, name), value) for name, value in values.items())
    return (model, drain, gate, source, body, tuple(sorted(values.items())))


def merge(lines):
    out = []
    groups = OrderedDict()
    for number, line in enumerate(lines, 1):
        where = f"line {number}"
        if line.startswith("+"):
            raise MergeError(f"{where}: continuation lines are not read")
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 5 and words[5] in KIT_MOS:
            key = device_key(words, where)
            if key not in groups:
                groups[key] = [words[0], 0]
                out.append(key)
            groups[key][1] += 1
        else:
            out.append(line.rstrip("\n"))
    merged = []
    for item in out:
        if isinstance(item, tuple):
            name, count = groups[item]
            model, drain, gate, source, body, values = item
            text = " ".join(f"{key}={value}" for key, value in values)
            merged.append(f"{name} {drain} {gate} {source} {body} {model} {text} m={count}")
        else:
            merged.append(item)
    return merged, sum(count for _, count in groups.values()), len(groups)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Merge identical parallel fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("out")
    arguments = parser.parse_args(arguments)
    try:
        with open(arguments.netlist) as source:
            lines = source.readlines()
        merged, fingers, devices = merge(lines)
        if not any(line.lower().startswith(".subckt") for line in merged) or fingers == 0:
            raise MergeError(f"{arguments.netlist}: no subcircuit or no kit device")
    except (OSError, MergeError) as error:
        print(f"belpae.merge: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as out:
        out.write("* written by belpae.merge from Magic's extraction\n")
        out.write("\n".join(merged) + "\n")
    print(f"merged {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
