import argparse
import math
import sys
from pathlib import Path

import numpy as np

from belpae import raw, runs

CONFIGURATION = "signoff/belpae.toml"
SUPPLIES = (1.10, 1.15, 1.20, 1.25, 1.30)
COLUMNS = ["vddpa_v", "pout_dbm", "de_pct", "pae_pct"]


class AmamError(Exception):
    pass


def line_fit(supplies, pout_dbm):
    """Slope in dB/V of the least-squares line through Pout(VDDPA), and the largest deviation from it in dB.

    The deviation keeps its sign: positive where the curve lies above the line.
    """
    try:
        supplies = np.asarray(supplies, float)
        powers = np.asarray(pout_dbm, float)
    except (TypeError, ValueError) as error:
        raise AmamError(f"not numbers: {error}") from None
    if supplies.ndim != 1 or powers.ndim != 1:
        raise AmamError("supplies and powers must be one-dimensional")
    if supplies.size != powers.size:
        raise AmamError(f"{supplies.size} supplies and {powers.size} powers")
    if supplies.size < 3:
        raise AmamError(f"{supplies.size} points, a line fit with a deviation needs at least 3")
    if not (np.all(np.isfinite(supplies)) and np.all(np.isfinite(powers))):
        raise AmamError("supplies or powers hold nan or inf")

    # least squares
    supply_mean = supplies.mean()
    power_mean = powers.mean()
    spread = np.sum((supplies - supply_mean) ** 2)
    if spread == 0:
        raise AmamError("all supplies are equal")
    slope = np.sum((supplies - supply_mean) * (powers - power_mean)) / spread
    line = power_mean + slope * (supplies - supply_mean)

    # largest deviation, signed
    residuals = powers - line
    deviation = residuals[np.argmax(np.abs(residuals))]
    return float(slope), float(deviation)


def measure(folder, supply):
    """Pout, DE and PAE of one run as the pa bench's post step printed them, VDDPA checked in its raw file."""
    vectors = raw.read(Path(folder) / "pa.raw")
    drain = vectors["v(vddpa)"]
    if np.max(np.abs(drain - supply)) > 1e-6:
        raise AmamError(f"{folder}: VDDPA is {np.mean(drain):.4f} V, expected {supply:.4f} V")
    found = runs.printed(folder, COLUMNS[1:])
    return [supply] + [found[name] for name in COLUMNS[1:]]


def table(rows):
    lines = ["| VDDPA (V) | Pout (dBm) | DE (%) | PAE (%) |", "|---|---|---|---|"]
    lines += [f"| {supply:.2f} | {pout:.3f} | {de:.2f} | {pae:.2f} |" for supply, pout, de, pae in rows]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m belpae.amam",
                                     description="Runs the pa bench at one corner with the drain supply VDDPA swept "
                                                 "while VDDD stays at the corner's supply, and prints Pout, DE and "
                                                 "PAE with the slope of Pout against VDDPA and its largest deviation "
                                                 "from a straight line.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/amam", help="run folders go under OUT/CORNER")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (2)")
    parser.add_argument("--supply", type=float, action="append",
                        help="a VDDPA in V (repeat); 1.10 to 1.30 V in 50 mV steps by default")
    parser.add_argument("--post-only", action="store_true", help="read the run folders of an earlier run again")
    options = parser.parse_args(arguments)
    supplies = options.supply or SUPPLIES
    out = Path(options.out).resolve() / options.corner
    csv = out.with_name(f"{options.corner}.csv")

    # pa bench, one run a supply
    if not options.post_only:
        csv.unlink(missing_ok=True)
        code, seconds = runs.simulate(CONFIGURATION, ["pa"], options.corner, out, {"vddpa": supplies}, options.jobs)
        print(f"# signoff sim pa {options.corner}: {seconds:.0f} s, exit {code}", file=sys.stderr)

    # figures
    rows = []
    try:
        by_supply = {}
        for folder in runs.folders(out, "pa", options.corner):
            by_supply[round(runs.parameters(folder).get("vddpa", math.nan), 6)] = folder
        for supply in supplies:
            if round(supply, 6) not in by_supply:
                raise AmamError(f"no pa run at VDDPA {supply:g} V under {out}, see {runs.log_path(out)}")
            rows.append(measure(by_supply[round(supply, 6)], supply))
        slope, deviation = line_fit([row[0] for row in rows], [row[1] for row in rows])
    except (AmamError, runs.RunsError, raw.RawError) as error:
        print(f"belpae.amam: {error}", file=sys.stderr)
        return 1

    csv.write_text(",".join(COLUMNS) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n"
                                                      for row in rows))
    print(table(rows))
    print(f"slope_db_per_v = {slope:.4f}")
    print(f"deviation_db = {deviation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
