import argparse
import re
import sys
from pathlib import Path

from belpae import raw, runs, stress

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/belpae.toml"
BENCH = "enable"
SOURCE = re.compile(r"(?im)^ven\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)")
WRITE = re.compile(r"(?im)^write\s+(\S+\.raw)\b")


class PhasesError(Exception):
    pass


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
    parser.add_argument("--corner", action="append", help="corner name (repeat); ss_cold and ff_cold by default")
    parser.add_argument("--vdd", type=float, default=1.3)
    parser.add_argument("--phases", type=int, default=8, help="phases evenly spaced over a carrier period")
    parser.add_argument("--phase", type=float, action="append", help="one phase in degrees (repeat), instead")
    parser.add_argument("--settle", type=float, default=150, help="length of each edge's window in ns")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", default="build/phases", help="run folders go under OUT/CORNER")
    parser.add_argument("--table", help="also write the table here, as Markdown")
    parser.add_argument("--floor", default="xdut.x", help="node whose lowest voltage each window reports")
    parser.add_argument("--post-only", action="store_true", help="read the run folders of an earlier run again")
    options = parser.parse_args(arguments)

    chosen = options.corner or ["ss_cold", "ff_cold"]
    phases = options.phase or [360 * k / options.phases for k in range(options.phases)]
    deck = (ROOT / "benches" / f"{BENCH}.sp").read_text()
    times = edges(deck)
    rawname = WRITE.search(deck)
    if not rawname:
        raise PhasesError("the deck writes no raw file")

    # enable bench, one run a phase
    out = Path(options.out).resolve()
    if not options.post_only:
        for name in chosen:
            code, seconds = runs.simulate(CONFIGURATION, [BENCH], name, out / name,
                                          {"vdd": [options.vdd], "carrier_phase": phases}, options.jobs)
            print(f"# signoff sim {BENCH} {name}: {seconds:.0f} s, exit {code}", file=sys.stderr)

    rows, printed = [], []
    failed = 0
    for name in chosen:
        try:
            folders = runs.folders(out / name, BENCH, name)
        except runs.RunsError as error:
            print(f"{name}: {error}, see {runs.log_path(out / name)}", file=sys.stderr)
            failed += 1
            continue
        for folder in folders:
            try:
                phase = runs.parameters(folder)["carrier_phase"]
                vectors = raw.read(folder / rawname[1])
                # belpae.stressrun writes the deck that it ran under the bench's name
                found = stress.devices(folder / f"{BENCH}.sp")
                end = float(vectors["time"][-1])
                for edge, start, stop in windows(times, end, options.settle * 1e-9):
                    results = stress.stress(found, vectors, start, stop)
                    inside = (vectors["time"] >= start) & (vectors["time"] <= stop)
                    floor = vectors[f"v({options.floor})"][inside].min()
                    rows.append((phase, edge, start, name, stress.worst(results, "lv"), stress.worst(results, "hv"),
                                 floor))
                printed.append((name, phase, runs.printed(folder, [])))
            except (KeyError, raw.RawError, runs.RunsError, stress.StressError) as error:
                print(f"{folder}: {error}", file=sys.stderr)
                failed += 1

    lines = ["| Phase (deg) | Edge | Corner | lv_max_v | hv_max_v | Worst lv device, pair | Worst hv device, pair | "
             f"Lowest {options.floor.removeprefix('xdut.').upper()} (mV) |", "|---|---|---|---|---|---|---|---|"]
    for phase, edge, start, name, lv, hv, floor in sorted(rows, key=lambda row: (row[2], row[3], row[0])):
        lines.append(f"| {phase:g} | {edge} from {start * 1e9:.0f} ns | {name} | {lv[0]:.4f} | {hv[0]:.4f} | "
                     f"{describe(lv)} | {describe(hv)} | {floor * 1e3:+.1f} |")
    print("\n".join(lines))
    for name, phase, found in printed:
        print(f"# {name} {phase:g} deg: " + ", ".join(f"{key} {found.get(key, '-')}" for key in
                                                      ("turn_on_ns", "cb_at_rise_v", "x_floor_v", "gate_to_x_peak_v")))
    if options.table:
        Path(options.table).write_text("\n".join(lines) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
