import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from belpae import runs

ROOT = Path(__file__).resolve().parent.parent

# process, vdd, temp, res, cap and hbt corners, battery
CASES = {
    "ss_cold_vbat_3v6": ("ss", 1.1, -20, "wcs", "wcs", "wcs", 3.6),
    "ff_hot_vdd_1v1": ("ff", 1.1, 85, "bcs", "bcs", "bcs", 3.6),
    "tt_passives_wcs": ("tt", 1.2, 27, "wcs", "wcs", "typ", 3.3),
    "tt_passives_bcs": ("tt", 1.2, 27, "bcs", "bcs", "typ", 3.3),
}
# configuration, its benches
GROUPS = {
    "amplifier": ("signoff/belpae.toml", ["pa", "idle", "off", "loop"]),
    "blocks": ("benches/blocks/blocks.toml", ["driver", "bias", "core"]),
}
LIMITS = ["signoff/belpae.limits.toml", "signoff/belpae.toml", "signoff/core.toml"]
# A figure's name ends in its unit; the unnamed measures in between are SI steps of the benches.
FIGURE = re.compile(r"^(\w+_(?:v|mv|ua|na|ma|ns|ps|pct|dbm|dbc|db|mw|ohm|kohm|pf|deg|mhz))\s*=\s*(\S+)")


class CrossingsError(Exception):
    pass


def configuration(group, drawn):
    """A configuration that adds the four cases as corners to a project one."""
    included, _ = GROUPS[group]
    lines = [f'include = "{included}"', ""]
    if group == "blocks":
        # the block runs take pa_core as drawn, as the whole amplifier does
        lines += ["[[cell]]", 'name = "pa_core"', f'layout = "{drawn["layout"]}"',
                  f'extracted = "{drawn["extracted"]}"', ""]
    for name, (process, vdd, temp, res, cap, hbt, vbat) in CASES.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{res}"', f'cap = "{cap}"'] + ([f'hbt = "{hbt}"'] if hbt != "typ" else [])
        lines += [f"params = {{vbat = {vbat}}}", ""]
    return "\n".join(lines)


def figures(text, source="log"):
    """The 'name_unit = number' lines of a log; the last value of a name stands."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CrossingsError(f"{source}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise CrossingsError(f"{source}: {match[1]} is {match[2]}")
        found[match[1]] = value
    return found


def limits():
    """Bench.figure to (min, max) of the rows that hold at every corner; stress rows are at 1.3 V only."""
    found = {}
    for path in LIMITS:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row.get("stretch") or "samples" in row or "corners" in row or "vdd" in row.get("at", {}):
                continue
            found[row["figure"]] = (row.get("min"), row.get("max"))
    return found


def judge(value, bounds):
    if bounds is None:
        return ""
    low, high = bounds
    failed = (low is not None and value < low) or (high is not None and value > high)
    return "fails" if failed else "meets"


def describe(bounds):
    if bounds is None:
        return ""
    low, high = bounds
    return " and ".join(text for text in (low is not None and f">= {low:g}", high is not None and f"<= {high:g}") if text)


def collect(out, case, group, bench):
    try:
        folders = runs.folders(out / case / group, bench, case)
    except runs.RunsError as error:
        raise CrossingsError(str(error)) from None
    if len(folders) != 1:
        raise CrossingsError(f"{case} {bench}: {len(folders)} run folders")
    found = {}
    for name in runs.LOGS:
        if (folders[0] / name).exists():
            found |= figures((folders[0] / name).read_text(errors="replace"), folders[0] / name)
    if not found:
        raise CrossingsError(f"{case} {bench}: no figures in {folders[0]}")
    return found, folders[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m belpae.crossings",
                                     description="Runs the short benches of the amplifier and its blocks in four "
                                                 "cases that the specification's corners don't hold, and prints "
                                                 "every figure beside its limit.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--table", help="also write the table here, as Markdown")
    parser.add_argument("--post-only", action="store_true", help="read the run folders of an earlier run again")
    options = parser.parse_args(arguments)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    drawn = next(cell for cell in tomllib.loads((ROOT / "signoff/belpae.toml").read_text())["cell"]
                 if cell["name"] == "pa_core")
    for group in GROUPS:
        (out / f"{group}.toml").write_text(configuration(group, drawn))

    # one corner a call, since --at temp must undo the off row's 85 C
    problems = []
    if not options.post_only:
        for case, (_, _, temp, *_) in CASES.items():
            for group, (_, benches) in GROUPS.items():
                code, seconds = runs.simulate(out / f"{group}.toml", benches, case, out / case / group,
                                              {"temp": [temp]}, options.jobs)
                print(f"# {case} {group}: {seconds:.0f} s, signoff sim exit {code}", file=sys.stderr)

    bounds = limits()
    values = {}
    for case in CASES:
        for group, (_, benches) in GROUPS.items():
            for bench in benches:
                try:
                    found, folder = collect(out, case, group, bench)
                except CrossingsError as error:
                    problems.append(str(error))
                    continue
                for name, value in found.items():
                    values[(bench, name, case)] = (value, folder)

    lines = ["| Bench | Figure | " + " | ".join(CASES) + " | Limit |", "|---|---|" + "---|" * len(CASES) + "---|"]
    failures = []
    rows = dict.fromkeys((bench, name) for bench, name, _ in values)
    for bench, name in rows:
        limit = bounds.get(f"{bench}.{name}")
        cells = []
        for case in CASES:
            if (bench, name, case) not in values:
                cells.append("-")
                continue
            value, folder = values[(bench, name, case)]
            verdict = judge(value, limit)
            cells.append(f"{value:.4g}" + (" (fails)" if verdict == "fails" else ""))
            if verdict == "fails":
                failures.append(f"{case} {bench}.{name} = {value:.4g}, limit {describe(limit)}, run {folder}")
        lines.append(f"| {bench} | {name} | " + " | ".join(cells) + f" | {describe(limit)} |")
    print("\n".join(lines))
    for line in problems + failures:
        print(f"# {line}")
    print(f"# {len(failures)} figures fail their limits, {len(problems)} runs gave no figures")
    if options.table:
        Path(options.table).write_text("\n".join(lines) + "\n")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
