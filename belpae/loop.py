import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "rf_input"
PROBED = "rf_input_probe"
DRIVER_NODE = "OUT"
FEEDBACK_NODE = "GATE"

DECK = """loop gain of the input stage by double injection
.include "{header}"
.include "{cells}"

* SUPPLY AND ENABLE
vddd vddd 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0

* 50 ohm source at rest
vsource source 0 dc 0
rsource source rfin 50

* STAGE WITH ITS TAPER AS LOAD
xinput rfin out en enb vddd 0 probe {probed}
xtaper out taper_out vddd 0 0 drv_taper

* INJECTION
* The voltage source sits between the inverter output (out) and Rf (probe); the current goes into out.
vinject probe out dc 0 ac 1
iinject 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
print v(out) v(xinput.gate)
ac dec 40 10k 100g
wrdata voltage.txt v(out) v(probe) i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10k 100g
wrdata current.txt v(out) v(probe) i(vinject)
.endc
.end
"""


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage ratio -v(out)/v(probe) and the current ratio -i(out side)/i(probe side)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency) of a loop gain that is positive at low frequency."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude >= 1
    if not above[0] or above.all():
        raise ValueError("the loop gain does not fall through unity inside the swept band")
    k = int(np.argmax(~above))
    upper, lower = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = upper / (upper - lower)
    crossing = 10 ** (np.log10(frequency[k - 1]) + share * np.log10(frequency[k] / frequency[k - 1]))
    return 180 + phase[k - 1] + share * (phase[k] - phase[k - 1]), crossing


def with_probe(netlist):
    """A copy of the cell's subcircuit with Rf's output end brought out as the extra port PROBE."""
    netlist = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        raise ValueError(f"no subcircuit {CELL} in the netlist")
    ports, cards = found[1].split(), found[2].split("\n")
    feedback = [k for k, card in enumerate(cards)
                if re.search(r"\brhigh\b", card, re.I) and {node.upper() for node in card.split()[1:3]} == {DRIVER_NODE, FEEDBACK_NODE}]
    if len(feedback) != 1:
        raise ValueError(f"expected one rhigh between {DRIVER_NODE} and {FEEDBACK_NODE}, found {len(feedback)}")
    words = cards[feedback[0]].split()
    words[1:3] = ["PROBE" if node.upper() == DRIVER_NODE else node for node in words[1:3]]
    cards[feedback[0]] = " ".join(words)
    return f".subckt {PROBED} {' '.join(ports)} PROBE\n" + "\n".join(cards) + ".ends\n"


def read_run(path):
    """Frequency and the complex v(out), v(probe) and i(vinject) written by wrdata."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 7 or len(data) < 10:
        raise ValueError(f"{path} does not hold a frequency column and three complex vectors")
    frequency = data[:, 0]
    out, probe, current = (data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(3))
    return frequency, out, probe, current


def ratios(voltage_run, current_run):
    """Voltage and current ratios of the two injections. The source's current flows from probe to out."""
    _, out, probe, _ = voltage_run
    _, _, _, current = current_run
    into_feedback = -current
    from_driver = into_feedback - 1
    return -out / probe, -from_driver / into_feedback


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    (folder / "probe.spice").write_text(cells + "\n" + with_probe(cells))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], cells=folder / "probe.spice", probed=PROBED)
    (folder / "loop.sp").write_text(deck)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(run.stdout + run.stderr)
    failed = [line for line in (run.stdout + run.stderr).split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if run.returncode or failed:
        sys.exit(f"ngspice failed: {failed[:3] or run.returncode}")

    voltage_run, current_run = read_run(folder / "voltage.txt"), read_run(folder / "current.txt")
    frequency = voltage_run[0]
    gain = loop_gain(*ratios(voltage_run, current_run))
    margin, crossing = phase_margin(frequency, gain)
    print(f"phase_margin_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossing / 1e6:.2f}")
    print(f"loop_gain_db = {20 * np.log10(np.abs(gain[0])):.2f}")


if __name__ == "__main__":
    main()
