import argparse
import sys

import numpy as np

from belpae import raw

# The linear resampling reads a sine sampled at T/50 about 0.01 dB low, so coarser records are refused.
LARGEST_STEP = 1 / 50
RAILS = {"vddpa": ("v(vddpa)", "i(vpa)"), "vddd": ("v(vddd)", "i(vdd)"), "vbat": ("v(vbat)", "i(vbat)")}


class MeasureError(Exception):
    pass


def checked(name, values, size=None):
    values = np.asarray(values, float)
    if values.ndim != 1 or (size is not None and values.size != size):
        raise MeasureError(f"{name}: {values.size} values, expected {size} in one dimension")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds nan or inf")
    return values


def window(time, freq, cycles, before=0):
    """Start and stop of the last whole carrier cycles of a record, or of the window `before` windows earlier."""
    if cycles < 1 or freq <= 0:
        raise MeasureError(f"need a positive frequency and at least one cycle, got {freq} Hz and {cycles}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    stop = time[-1] - before * cycles / freq
    start = stop - cycles / freq
    if start < time[0] - 1e-6 / freq:
        raise MeasureError(f"record holds {(time[-1] - time[0]) * freq:.2f} cycles, fewer than {cycles * (before + 1)}")
    first = max(np.searchsorted(time, start, "right") - 1, 0)
    step = np.max(np.diff(time[first:]))
    if step > LARGEST_STEP / freq:
        raise MeasureError(f"time step {step * freq:.3f} of a cycle, above {LARGEST_STEP}: lower the transient's step")
    return max(start, time[0]), stop


def harmonics(time, voltage, freq, cycles=10, points=1024, before=0):
    """Peak amplitudes of the fundamental and the second harmonic over the last whole cycles."""
    if points < 256:
        raise MeasureError(f"{points} points a cycle, at least 256 needed")
    start, stop = window(time, freq, cycles, before)
    grid = start + np.arange(cycles * points) / (points * freq)
    spectrum = np.fft.rfft(np.interp(grid, time, voltage)) / grid.size
    return 2 * abs(spectrum[cycles]), 2 * abs(spectrum[2 * cycles])


def mean(time, values, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(edges, time, values)
    return np.sum(np.diff(edges) * (values[1:] + values[:-1])) / 2 / (stop - start)


def rail_power(time, voltage, current, start, stop):
    """DC power a source delivers; ngspice's source current flows into its plus terminal."""
    return -mean(time, voltage * current, start, stop)


def measure(time, output, freq, rails, drain="vddpa", load=50.0, pin_w=1e-3, cycles=10, points=1024):
    """Pout, H2, drain efficiency, PAE and DC power from a transient.

    rails maps a rail's name to (voltage vector or value, source current vector).
    """
    time = checked("time", time)
    output = checked("output voltage", output, time.size)
    fundamental, second = harmonics(time, output, freq, cycles, points)
    if fundamental == 0:
        raise MeasureError("no output at the carrier")
    start, stop = window(time, freq, cycles)

    # DC power of each rail
    power = {}
    for name, (voltage, current) in rails.items():
        voltage = voltage if np.isscalar(voltage) else checked(f"{name} voltage", voltage, time.size)
        current = checked(f"{name} current", current, time.size)
        power[name] = rail_power(time, voltage, current, start, stop)
    if drain not in power:
        raise MeasureError(f"no rail named {drain} among {', '.join(power)}")
    total = sum(power.values())
    if power[drain] <= 0 or total <= 0:
        raise MeasureError(f"{drain} delivers {power[drain] * 1e3:.4g} mW and all rails {total * 1e3:.4g} mW:"
                           " check the current vectors and their sign")

    # figures
    pout = fundamental**2 / (2 * load)
    return {"pout_dbm": 10 * np.log10(pout / 1e-3),
            "de_pct": 100 * pout / power[drain],
            "pae_pct": 100 * (pout - pin_w) / total,
            "power_mw": 1e3 * total,
            "h2_dbc": 20 * np.log10(second / fundamental),
            "rail_mw": {name: 1e3 * watts for name, watts in power.items()}}


def pout_dbm(time, output, freq, load=50.0, cycles=10, points=1024):
    """Output power in dBm from the fundamental alone."""
    time = checked("time", time)
    fundamental, _ = harmonics(time, checked("output voltage", output, time.size), freq, cycles, points)
    if fundamental == 0:
        raise MeasureError("no output at the carrier")
    return 10 * np.log10(fundamental**2 / (2 * load) / 1e-3)


def pout_change_db(time, output, freq, cycles=10, points=1024):
    """Output power of the last window less that of the window before it."""
    time = checked("time", time)
    output = checked("output voltage", output, time.size)
    last, _ = harmonics(time, output, freq, cycles, points)
    previous, _ = harmonics(time, output, freq, cycles, points, before=1)
    if last == 0 or previous == 0:
        raise MeasureError("no output at the carrier in one of the last two windows")
    return 20 * np.log10(last / previous)


def flatness(pouts_dbm):
    """Spread in dB of the output power over several runs."""
    pouts_dbm = checked("output powers", pouts_dbm)
    if pouts_dbm.size < 2:
        raise MeasureError("flatness needs at least two runs")
    return np.max(pouts_dbm) - np.min(pouts_dbm)


def parse_rail(text):
    name, equal, vectors = text.partition("=")
    voltage, comma, current = vectors.rpartition(",")
    if not (equal and comma and name and voltage and current):
        raise argparse.ArgumentTypeError(f"rail {text!r} is not NAME=VOLTAGE,CURRENT")
    try:
        voltage = float(voltage)
    except ValueError:
        pass
    return name.lower(), (voltage, current)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m belpae.rf",
        description="Steady-state RF figures of an ngspice transient: FFT of the last whole carrier cycles. "
                    "One file prints pout_dbm, de_pct, pae_pct, power_mw, h2_dbc and pout_change_db, the last "
                    "window's Pout less the window's before it. Several files, each with its own --freq, print "
                    "each pout as pout_2p40_dbm with its change, and then flatness_db.")
    parser.add_argument("files", nargs="+", metavar="FILE.raw", help="ngspice raw file, binary or ascii")
    parser.add_argument("--freq", type=float, action="append", required=True,
                        help="carrier in Hz; repeat it, one for each file in order")
    parser.add_argument("--load", type=float, default=50.0, help="load resistance in ohm (50)")
    parser.add_argument("--pin-dbm", type=float, default=0.0, help="available input power in dBm (0)")
    parser.add_argument("--cycles", type=int, default=10, help="last whole cycles measured (10)")
    parser.add_argument("--points", type=int, default=1024, help="resampled points a cycle, at least 256 (1024)")
    parser.add_argument("--out", default="v(rfout)", help="output voltage across the load (v(rfout))")
    parser.add_argument("--rail", type=parse_rail, action="append", metavar="NAME=VOLTAGE,CURRENT",
                        help="a supply rail: its voltage vector or value in V and the current vector of its "
                             "source; repeat for each rail (default vddpa=v(vddpa),i(vpa) "
                             "vddd=v(vddd),i(vdd) vbat=v(vbat),i(vbat))")
    parser.add_argument("--drain", default="vddpa", help="rail of the drain efficiency (vddpa)")
    options = parser.parse_args(arguments)
    if len(options.freq) != len(options.files):
        parser.error(f"{len(options.files)} files need as many frequencies, got {len(options.freq)}")
    try:
        # band: output power of each run
        if len(options.files) > 1:
            pouts = []
            for name, freq in zip(options.files, options.freq):
                vectors = raw.read(name)
                pouts.append(pout_dbm(vectors["time"], vectors[options.out], freq, options.load,
                                      options.cycles, options.points))
                label = f"{freq / 1e9:.2f}".replace(".", "p")
                print(f"pout_{label}_dbm = {pouts[-1]:.4f}")
                change = pout_change_db(vectors["time"], vectors[options.out], freq, options.cycles, options.points)
                print(f"pout_change_{label}_db = {change:.4f}")
            print(f"flatness_db = {flatness(pouts):.4f}")
            return 0

        # one run: every figure
        vectors = raw.read(options.files[0])
        rails = {name: (voltage if isinstance(voltage, float) else vectors[voltage], vectors[current])
                 for name, (voltage, current) in (options.rail or RAILS.items())}
        figures = measure(vectors["time"], vectors[options.out], options.freq[0], rails, options.drain,
                          options.load, 1e-3 * 10 ** (options.pin_dbm / 10), options.cycles, options.points)
        change = pout_change_db(vectors["time"], vectors[options.out], options.freq[0], options.cycles,
                                options.points)
    except (raw.RawError, MeasureError) as error:
        print(f"belpae.rf: {error}", file=sys.stderr)
        return 1
    for name in ("pout_dbm", "de_pct", "pae_pct", "power_mw", "h2_dbc"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"pout_change_db = {change:.4f}")
    for name, milliwatts in figures["rail_mw"].items():
        print(f"# {name} delivers {milliwatts:.4f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
