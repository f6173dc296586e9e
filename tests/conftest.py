# ==========================================================================
# tests/conftest.py
# ngspice outputs of the known-answer decks
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
OUTPUTS = {
    "bandpass.cir": ["bandpass_ac.txt", "bandpass_acdb.txt", "bandpass_tran.txt"],
    "noise.cir": ["noise_totals.raw", "noise_op.raw", "noise_poly.raw"],
}


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Run each known-answer deck once and return the folder of its outputs."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the known-answer decks cannot run")
    folder = tmp_path_factory.mktemp("cases")
    for deck, outputs in OUTPUTS.items():
        shutil.copy(CASES / deck, folder / deck)
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                             capture_output=True, text=True, check=False)
        missing = [name for name in outputs if not (folder / name).is_file()]
        if run.returncode != 0 or missing:
            pytest.fail(f"ngspice -b {deck} exited {run.returncode} and left "
                        f"no {missing}:\n{run.stdout}{run.stderr}")
    return folder
