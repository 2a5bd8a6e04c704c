import argparse
import os
import re
import sys
from pathlib import Path

from belpae import model, raw, stress

TOP = ".include netlist/belpae.spice"
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.I)
SAVE_ALL = re.compile(r"^\s*\.save\b.*\ball\b", re.I | re.M)
CARD_NODES = 8


def composed(text, header, cells, top):
    """The bench deck with the top level's include replaced by signoff's header and cells."""
    if text.count(TOP) != 1:
        raise stress.StressError(f"the deck should include netlist/belpae.spice once, found {text.count(TOP)}")
    if SAVE_ALL.search(text):
        raise stress.StressError("the deck saves all nodes; it should save only what its measures need")
    return text.replace(TOP, f'.include "{header}"\n.include "{cells}"\n.include "{top}"')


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


def bench(deck, rawfile):
    folder = Path(os.environ["SIGNOFF_DIR"])
    model.spice_init(folder)
    text = composed(Path(deck).read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    Path.cwd() / "netlist/belpae.spice")

    # A deck that saves everything writes the models' internal nodes too, 2 GB over a 3 us run.
    name = Path(deck).stem
    (folder / f"{name}.sp").write_text(text)
    log = model.simulate(folder, name, with_saves(text, save_cards(folder / f"{name}.sp")))
    for line in figures(log):
        print(line)
    return stress.main([str(folder / f"{name}.sp"), str(folder / rawfile)])


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m belpae.stressrun",
        description="Inside signoff, run a bench deck with every kit MOS's terminal nodes saved and no other "
                    "node, print its measures, and then the stress reader's figures.")
    parser.add_argument("deck", help="bench deck that includes netlist/belpae.spice and writes RAW")
    parser.add_argument("rawfile", help="raw file that the deck writes in its run folder")
    options = parser.parse_args(arguments)
    try:
        return bench(options.deck, options.rawfile)
    except (model.ModelError, raw.RawError, stress.StressError, OSError, KeyError) as error:
        print(f"belpae.stressrun: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
