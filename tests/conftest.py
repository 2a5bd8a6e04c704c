import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
DECKS = {"rc.sp": ["rc.sp"], "stress_hier.sp": ["stress_hier.sp", "stress_hier_cells.spice"]}


@pytest.fixture(scope="session")
def runs(tmp_path_factory):
    """A folder with the raw files that ngspice writes from the decks in tests/cases."""
    folder = tmp_path_factory.mktemp("runs")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # The kit's spiceinit loads its models and puts them on the search path of .lib.
    init = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not init.exists():
        pytest.fail(f"{init} is missing")
    shutil.copy(init, folder / ".spiceinit")
    for deck, files in DECKS.items():
        for name in files:
            shutil.copy(CASES / name, folder / name)
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                             env=os.environ | {"PDK_ROOT": pdk_root, "PDK": "ihp-sg13g2"}, timeout=300)
        if run.returncode:
            pytest.fail(f"ngspice failed on {deck}:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return folder


def ngspice_figures(folder, deck):
    """The 'name = number' lines that ngspice prints for a deck run in folder, its measures' too."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def bench_control(bench):
    """A bench's .control section, its tran and measures, as the bench runs it."""
    text = Path(bench).read_text()
    start = text.index(".control")
    return text[start:text.index(".endc", start) + len(".endc")]
