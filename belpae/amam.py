import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from belpae import raw, rf

ROOT = Path(__file__).resolve().parent.parent
FREQ = 2.45e9
SUPPLIES = (1.10, 1.15, 1.20, 1.25, 1.30)
# signoff sim's default output for the pa bench
SIMULATION = ROOT / "build/signoff/belpae.sim.pa"
RUN = SIMULATION / "spec/pa/tt"
INIT = SIMULATION / "spice"
DRAIN_SOURCE = re.compile(r"(?im)^vpa\s+vddpa\s+0\s+.*$")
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


def label(supply):
    return f"vddpa_{supply:.2f}".replace(".", "p")


def prepare(folder, deck, supply):
    """A copy of the pa run folder with VDDPA set to supply."""
    text, count = DRAIN_SOURCE.subn(f"vpa vddpa 0 {supply:.4g}", deck)
    if count != 1:
        raise AmamError(f"{RUN / 'run.sp'}: {count} lines 'vpa vddpa 0 ...', expected exactly one")
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(RUN, folder)
    for name in folder.iterdir():
        if name.suffix == ".raw" or name.name.startswith(("run.log", "post.log")):
            name.unlink()
    (folder / "run.sp").write_text(text)


def simulate(folder):
    started = time.monotonic()
    environment = os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(INIT)}
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment).returncode
    return code, time.monotonic() - started


def measure(path, supply):
    """Pout, DE and PAE of one run, as the pa bench's post step reads them."""
    vectors = raw.read(path)
    rails = {name: (vectors[voltage], vectors[current]) for name, (voltage, current) in rf.RAILS.items()}
    drain = vectors["v(vddpa)"]
    if np.max(np.abs(drain - supply)) > 1e-6:
        raise AmamError(f"{path}: VDDPA is {np.mean(drain):.4f} V, expected {supply:.4f} V")
    figures = rf.measure(vectors["time"], vectors["v(rfout)"], FREQ, rails)
    return [supply] + [figures[name] for name in COLUMNS[1:]]


def table(rows):
    lines = ["| VDDPA (V) | Pout (dBm) | DE (%) | PAE (%) |", "|---|---|---|---|"]
    lines += [f"| {supply:.2f} | {pout:.3f} | {de:.2f} | {pae:.2f} |" for supply, pout, de, pae in rows]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m belpae.amam",
                                     description="Runs the pa bench at tt with the drain supply VDDPA swept while "
                                                 "VDDD stays 1.2 V, and prints Pout, DE and PAE with the slope of "
                                                 "Pout against VDDPA and its largest deviation from a straight line.")
    parser.add_argument("--out", default="build/amam")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (2)")
    parser.add_argument("--supply", type=float, action="append",
                        help="a VDDPA in V (repeat); 1.10 to 1.30 V in 50 mV steps by default")
    options = parser.parse_args(arguments)
    supplies = options.supply or SUPPLIES
    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    csv = out / "transistors.csv"
    csv.unlink(missing_ok=True)

    # pa bench at tt
    started = time.monotonic()
    command = ["signoff", "sim", "signoff/belpae.toml", "pa", "--corner", "tt", "--samples", "0"]
    with open(out / "signoff.log", "w") as log:
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"# signoff sim pa tt: {time.monotonic() - started:.0f} s, exit {code}", file=sys.stderr)
    if code or not (RUN / "run.sp").exists() or not (INIT / ".spiceinit").exists():
        print(f"belpae.amam: signoff sim failed or left no run folder, see {out / 'signoff.log'}", file=sys.stderr)
        return 1

    # one run a supply
    deck = (RUN / "run.sp").read_text()
    folders = [out / label(supply) for supply in supplies]
    try:
        for folder, supply in zip(folders, supplies):
            prepare(folder, deck, supply)
    except AmamError as error:
        print(f"belpae.amam: {error}", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(options.jobs) as pool:
        outcomes = list(pool.map(simulate, folders))

    # figures
    rows = []
    failed = 0
    for folder, supply, (code, seconds) in zip(folders, supplies, outcomes):
        print(f"# {folder.name}: {seconds:.0f} s, ngspice exit {code}", file=sys.stderr)
        if code:
            print(f"belpae.amam: ngspice exited with {code} at {supply} V, see {folder / 'run.log'}", file=sys.stderr)
            failed += 1
            continue
        try:
            rows.append(measure(folder / "pa.raw", supply))
        except (raw.RawError, rf.MeasureError, AmamError) as error:
            print(f"belpae.amam: {error}", file=sys.stderr)
            failed += 1
    if failed:
        return 1

    csv.write_text(",".join(COLUMNS) + "\n" + "".join(",".join(f"{value:.6g}" for value in row) + "\n"
                                                      for row in rows))
    print(table(rows))
    try:
        slope, deviation = line_fit([row[0] for row in rows], [row[1] for row in rows])
    except AmamError as error:
        print(f"belpae.amam: {error}", file=sys.stderr)
        return 1
    print(f"slope_db_per_v = {slope:.4f}")
    print(f"deviation_db = {deviation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
