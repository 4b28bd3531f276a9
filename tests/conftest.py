"""Test setup"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"


def run_ngspice(folder, deck, *arguments, environment=None):
    done = subprocess.run(["ngspice", "-b", *arguments, deck], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **(environment or {})}, timeout=120)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {done.stdout[-2000:]}{done.stderr[-2000:]}")


@pytest.fixture(scope="session")
def simulated(tmp_path_factory):
    """Copy the case decks to a scratch folder and let ngspice write their waveforms there."""
    folder = tmp_path_factory.mktemp("cases")
    for deck in CASES.glob("*.sp"):
        shutil.copy(deck, folder)

    print("writing rc_step waveforms with ngspice")
    run_ngspice(folder, "rc_step.sp", "-r", "rc_step.raw")
    run_ngspice(folder, "rc_step.sp", "-r", "rc_step_ascii.raw", environment={"SPICE_ASCIIRAWFILE": "1"})

    print("writing lv_chain waveforms with ngspice at the typical corner")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    text = (folder / "lv_chain.sp").read_text().split("\n", 1)
    (folder / "lv_chain_tt.sp").write_text(f"{text[0]}\n.lib {root / MODELS} mos_tt\n{text[1]}")
    run_ngspice(folder, "lv_chain_tt.sp", environment={"PDK": "ihp-sg13g2", "PDK_ROOT": str(root)})
    return folder


@pytest.fixture
def cases(simulated):
    return simulated
