import math
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.I)
PARAMETER = re.compile(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$")
LOGS = ["run.log", "post.log", "command.log"]


class RunsError(Exception):
    pass


def command(configuration, benches, corner, out, at=None, jobs=2):
    """signoff sim for benches of a configuration at one corner, each value of at its own run."""
    words = ["signoff", "sim", str(configuration), *benches, "--corner", corner, "--samples", "0",
             "-j", str(jobs), "--out", str(out)]
    for name, values in (at or {}).items():
        if not values:
            raise RunsError(f"no values for {name}")
        words += ["--at", f"{name}=" + ",".join(f"{value:g}" if isinstance(value, float) else str(value)
                                                for value in values)]
    return words


def simulate(configuration, benches, corner, out, at=None, jobs=2):
    """Runs signoff sim in the project's root; the exit code and the seconds taken.

    signoff owns out, so its log goes beside it, in out.log.
    """
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    with open(log_path(out), "w") as log:
        code = subprocess.run(command(configuration, benches, corner, out, at, jobs), cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    return code, time.monotonic() - started


def log_path(out):
    return Path(out).with_name(Path(out).name + ".log")


def folders(out, bench, corner):
    """Run folders of one bench at one corner, one for each combination of its parameters."""
    found = sorted(path for path in (Path(out) / "spec" / bench).glob(f"{corner}*")
                   if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_")))
    if not found:
        raise RunsError(f"no run folder of {bench} at {corner} under {out}")
    return found


def parameters(folder):
    """The deck's parameters as the run set them, the last definition of each name."""
    deck = Path(folder) / "run.sp"
    if not deck.exists():
        deck = next(iter(sorted(Path(folder).glob("header.spice"))), None)
    if deck is None:
        raise RunsError(f"{folder}: no run.sp or header.spice")
    found = {}
    for name, value in PARAMETER.findall(deck.read_text(errors="replace")):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            pass
    return found


def figures(text, source="log"):
    """The 'name = number' lines of a log, a measure's 'at=' part dropped; the last value of a name stands."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RunsError(f"{source}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise RunsError(f"{source}: {match[1]} is {match[2]}")
        found[match[1].lower()] = value
    return found


def printed(folder, names):
    """Figures that a run printed in its logs; a missing one fails."""
    found = {}
    for log in LOGS:
        path = Path(folder) / log
        if path.exists():
            found |= figures(path.read_text(errors="replace"), path)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunsError(f"{folder}: no {', '.join(missing)} in its logs")
    return found
