import argparse
import os
import re
import sys
from pathlib import Path

from belpae import model, raw, stress

TOP = ".include netlist/belpae.spice"
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.I)
SAVE_ALL = re.compile(r"^\s*\.save\b.*\ball\b", re.I | re.M)
PARAMETER = re.compile(r"^\s*\.param\b.*$", re.I | re.M)
WINDOW_NAME = re.compile(r"[a-z][a-z0-9_]*")
CARD_NODES = 8


def composed(text, header, cells, top, parameters=()):
    """The bench deck with the top level's include replaced by signoff's header and cells, and the
    header's parameters again ahead of the control section."""
    if text.count(TOP) != 1:
        raise stress.StressError(f"the deck should include netlist/belpae.spice once, found {text.count(TOP)}")
    if SAVE_ALL.search(text):
        raise stress.StressError("the deck saves all nodes; it should save only what its measures need")
    text = text.replace(TOP, f'.include "{header}"\n.include "{cells}"\n.include "{top}"')
    # A later .param wins in ngspice, so a run's --at values override the deck's own defaults, as
    # signoff does for a plain deck.
    return with_saves(text, list(parameters)) if parameters else text


def header_parameters(header):
    """The .param lines of signoff's header."""
    return PARAMETER.findall(header)


def windows(specified):
    """(name, start, stop) in seconds from NAME FROM TO triples in ns; a garbled one fails."""
    found = []
    for name, start, stop in specified or []:
        if not WINDOW_NAME.fullmatch(name):
            raise stress.StressError(f"window name {name!r} should be a lower-case word")
        if name in (window[0] for window in found):
            raise stress.StressError(f"window {name} is given twice")
        try:
            start, stop = float(start), float(stop)
        except ValueError:
            raise stress.StressError(f"window {name}: {start} to {stop} is not two numbers of ns") from None
        if not (0 <= start < stop < float("inf")):
            raise stress.StressError(f"window {name}: {start} to {stop} ns is not a span of time")
        found.append((name, start * 1e-9, stop * 1e-9))
    return found


def window_lines(netlist, vectors, spans):
    """Each window's stress figures under its name, from one record."""
    found = stress.devices(netlist)
    time = vectors["time"]
    lines = []
    for name, start, stop in spans:
        # A window past the record's end would judge a cut run over part of its events.
        if start < time[0] or stop > time[-1] * (1 + 1e-9):
            raise stress.StressError(f"window {name}, {start * 1e9:g} to {stop * 1e9:g} ns, reaches past the "
                                     f"record, {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
        lines += stress.report(stress.stress(found, vectors, start, stop), f"{name}_")
    return lines


def save_cards(path):
    """.save cards for every terminal node of every kit MOS in a deck."""
    nodes = sorted({node for device in stress.devices(path) for node in device.nodes.values() if node != "0"})
    if not nodes:
        raise stress.StressError(f"{path}: no kit MOS to save")
    return [".save " + " ".join(f"v({node})" for node in nodes[first:first + CARD_NODES])
            for first in range(0, len(nodes), CARD_NODES)]


def with_saves(text, cards):
    """The deck with the cards put ahead of its control section."""
    found = re.search(r"^\s*\.control\b", text, re.I | re.M)
    if found is None:
        raise stress.StressError("the deck has no .control section")
    return text[:found.start()] + "\n".join(cards) + "\n" + text[found.start():]


def figures(text):
    """name = value lines of an ngspice log, its measures' 'at=' parts dropped."""
    return [f"{match.group(1)} = {match.group(2)}" for match in map(FIGURE.match, text.split("\n")) if match]


def bench(deck, rawfile, spans=()):
    folder = Path(os.environ["SIGNOFF_DIR"])
    model.spice_init(folder)
    header = os.environ["SIGNOFF_HEADER"]
    text = composed(Path(deck).read_text(), header, os.environ["SIGNOFF_NETLIST"],
                    Path.cwd() / "netlist/belpae.spice", header_parameters(Path(header).read_text()))

    # A deck that saves everything writes the models' internal nodes too, 2 GB over a 3 us run.
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(text)
    log = model.simulate(folder, name, with_saves(text, save_cards(folder / f"{name}.sp")))
    for line in figures(log):
        print(line)
    if not spans:
        return stress.main([str(folder / f"{name}.sp"), str(folder / rawfile)])

    # each window's figures
    print("\n".join(window_lines(folder / f"{name}.sp", raw.read(folder / rawfile), spans)))
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m belpae.stressrun",
        description="Inside signoff, run a bench deck with every kit MOS's terminal nodes saved and no other "
                    "node, print its measures, and then the stress reader's figures over the whole run or over "
                    "each window.")
    parser.add_argument("deck", help="bench deck that includes netlist/belpae.spice and writes RAW")
    parser.add_argument("rawfile", help="raw file that the deck writes in its run folder")
    parser.add_argument("--window", nargs=3, action="append", metavar=("NAME", "FROM", "TO"),
                        help="print NAME_lv_max_v and NAME_hv_max_v over FROM to TO ns (repeat), in place of "
                             "the whole run's figures")
    options = parser.parse_args(arguments)
    try:
        return bench(options.deck, options.rawfile, windows(options.window))
    except (model.ModelError, raw.RawError, stress.StressError, OSError, KeyError) as error:
        print(f"belpae.stressrun: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
