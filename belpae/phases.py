import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from belpae import raw, stress

ROOT = Path(__file__).resolve().parent.parent
PHASE = re.compile(r"(?im)^\.param\s+carrier_phase\s*=.*$")
SOURCE = re.compile(r"(?im)^ven\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)")
INCLUDE = re.compile(r"(?im)^\.include\s+netlist/belpae\.spice\s*$")
WRITE = re.compile(r"(?im)^write\s+(\S+\.raw)\b")
KIT_LIBRARIES = {"mos": ["cornerMOSlv.lib", "cornerMOShv.lib"], "res": ["cornerRES.lib"],
                 "cap": ["cornerCAP.lib"], "hbt": ["cornerHBT.lib"], "dio": ["cornerDIO.lib"]}


class PhasesError(Exception):
    pass


def corners(path):
    return {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}


def header(corner, vdd, pdk_root):
    """The model and corner lines that sign-off puts ahead of a deck."""
    models = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    sections = {"mos": f"mos_{process}", "dio": f"dio_{process}"}
    for kind in ("res", "cap", "hbt"):
        sections[kind] = f"{kind}_{corner.get(kind, 'typ')}"
    lines = [f"* run at {process}, {vdd} V, {corner['temp']} C"]
    for kind, files in KIT_LIBRARIES.items():
        lines += [f".lib {models / name} {sections[kind]}" for name in files]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1 reltol=1e-4", f".temp {corner['temp']}",
              f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def edges(deck):
    """(time, 'rise' or 'fall') of each EN edge of the bench, from the PWL of its source ven."""
    found = SOURCE.search(deck)
    if not found:
        raise PhasesError("the deck has no ven source with a PWL")
    words = found[1].replace(",", " ").split()
    points = [(float(words[k].replace("n", "e-9")), words[k + 1]) for k in range(0, len(words) - 1, 2)]
    result = []
    for (start, before), (_, after) in zip(points, points[1:]):
        if before != after:
            result.append((start, "rise" if before == "0" else "fall"))
    return result


def prepare(folder, deck, corner, vdd, phase, cells, pdk_root):
    """A run folder holding run.sp, cells.spice and a one-thread spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in folder.glob("*.raw"):
        name.unlink()
    text, count = PHASE.subn(f".param carrier_phase = {phase}", deck)
    if count != 1:
        raise PhasesError("the deck has no single .param carrier_phase line")
    text, count = INCLUDE.subn(f".include {ROOT / 'netlist/belpae.spice'}", text)
    if count != 1:
        raise PhasesError("the deck does not include netlist/belpae.spice")
    title, body = text.split("\n", 1)
    (folder / "cells.spice").write_text("".join(Path(cell).read_text() + "\n" for cell in cells))
    (folder / "run.sp").write_text(f"{title}\n{header(corner, vdd, pdk_root)}.include cells.spice\n{body}")
    init = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")


def simulate(folder, pdk_root):
    started = time.monotonic()
    environment = os.environ | {"PDK_ROOT": str(pdk_root), "PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    return code, time.monotonic() - started


def figures(folder):
    """The 'name = number' lines that the deck printed."""
    found = {}
    for line in (folder / "run.log").read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def windows(times, end, settle):
    """(label, start, stop) of each edge, from the edge to the next edge or to settle seconds after it,
    and of the steady state before the first fall."""
    falls = [start for start, kind in times if kind == "fall"]
    result = [("steady", falls[0] - settle, falls[0])] if falls else []
    rises = 0
    for k, (start, kind) in enumerate(times):
        stop = min(start + settle, times[k + 1][0] if k + 1 < len(times) else end)
        rises += kind == "rise"
        result.append(("rise again" if kind == "rise" and rises > 1 else kind, start, stop))
    return result


def describe(result):
    volts, pair, moment, device = result
    return f"{device.name.removeprefix('xdut.')} {pair} at {moment * 1e9:.2f} ns"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m belpae.phases",
                                     description="Runs the enable bench at several carrier phases and corners, one "
                                                 "thread a run, and prints the largest lv and hv terminal-pair "
                                                 "voltage in a window after each EN edge.")
    parser.add_argument("--deck", default="benches/enable.sp")
    parser.add_argument("--corner", action="append", help="corner name (repeat); ss_cold and ff_cold by default")
    parser.add_argument("--vdd", type=float, default=1.3)
    parser.add_argument("--phases", type=int, default=8, help="phases evenly spaced over a carrier period")
    parser.add_argument("--phase", type=float, action="append", help="one phase in degrees (repeat), instead")
    parser.add_argument("--settle", type=float, default=150, help="length of each edge's window in ns")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default="build/phases")
    parser.add_argument("--table", help="also write the table here, as Markdown")
    parser.add_argument("--floor", default="xdut.x", help="node whose lowest voltage each window reports")
    parser.add_argument("--post-only", action="store_true", help="read the run folders of an earlier run again")
    options = parser.parse_args(arguments)

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    known = corners(ROOT / "signoff/corners.limits.toml")
    chosen = options.corner or ["ss_cold", "ff_cold"]
    phases = options.phase or [360 * k / options.phases for k in range(options.phases)]
    configuration = tomllib.loads((ROOT / "signoff/belpae.toml").read_text())
    library = configuration["library"]
    # a drawn cell is simulated from its extracted netlist, as in sign-off
    extracted = {cell["name"]: cell["extracted"] for cell in configuration.get("cell", []) if cell.get("extracted")}
    cells = [ROOT / extracted.get(cell, library["schematic"].format(cell=cell)) for cell in library["cells"]]
    deck = Path(options.deck).read_text()
    times = edges(deck)
    rawname = WRITE.search(deck)
    if not rawname:
        raise PhasesError("the deck writes no raw file")

    runs = []
    for name in chosen:
        for phase in phases:
            folder = Path(options.out) / f"{name}_{options.vdd:g}_{phase:g}".replace(".", "p")
            if not options.post_only:
                prepare(folder.resolve(), deck, known[name], options.vdd, phase, cells, pdk_root)
            runs.append((name, phase, folder.resolve()))

    if options.post_only:
        outcomes = [(0, 0.0)] * len(runs)
    else:
        with ThreadPoolExecutor(options.jobs) as pool:
            outcomes = list(pool.map(lambda run: simulate(run[2], pdk_root), runs))

    rows = []
    failed = 0
    for (name, phase, folder), (code, seconds) in zip(runs, outcomes):
        if code:
            print(f"{name} at {phase:g} deg: ngspice exited with {code}, see {folder / 'run.log'}", file=sys.stderr)
            failed += 1
            continue
        try:
            vectors = raw.read(folder / rawname[1])
            found = stress.devices(folder / "run.sp")
            end = float(vectors["time"][-1])
            for edge, start, stop in windows(times, end, options.settle * 1e-9):
                results = stress.stress(found, vectors, start, stop)
                inside = (vectors["time"] >= start) & (vectors["time"] <= stop)
                floor = vectors[f"v({options.floor})"][inside].min()
                rows.append((phase, edge, start, name, stress.worst(results, "lv"), stress.worst(results, "hv"), floor))
        except (raw.RawError, stress.StressError) as error:
            print(f"{name} at {phase:g} deg: {error}", file=sys.stderr)
            failed += 1

    lines = ["| Phase (deg) | Edge | Corner | lv_max_v | hv_max_v | Worst lv device, pair | Worst hv device, pair | "
             f"Lowest {options.floor.removeprefix('xdut.').upper()} (mV) |", "|---|---|---|---|---|---|---|---|"]
    for phase, edge, start, name, lv, hv, floor in sorted(rows, key=lambda row: (row[2], row[3], row[0])):
        lines.append(f"| {phase:g} | {edge} from {start * 1e9:.0f} ns | {name} | {lv[0]:.4f} | {hv[0]:.4f} | "
                     f"{describe(lv)} | {describe(hv)} | {floor * 1e3:+.1f} |")
    print("\n".join(lines))
    for (name, phase, folder), (code, seconds) in zip(runs, outcomes):
        printed = figures(folder)
        took = "" if options.post_only else f"{seconds:.0f} s, "
        print(f"# {name} {phase:g} deg: {took}" + ", ".join(f"{key} {printed.get(key, '-')}" for key in
                                                                     ("turn_on_ns", "cb_at_rise_v", "x_floor_v", "gate_to_x_peak_v")))
    if options.table:
        Path(options.table).write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
