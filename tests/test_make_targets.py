"""Make targets on a fresh copy of the tree"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Targets that run a bench holding the ILFD, whose extraction they must build first
ILFD_TARGETS = ("loop", "cycles", "noise", "bench", "pump-offset", "pump-codes", "tables", "regulator", "crossings",
                "corners-loop", "signoff")

EXTRACTION = "signoff extract signoff/ilfd.toml ilfd"


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    """The project's files as git lists them, copied without build/ or .venv, as a new clone has them."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.split()
    folder = tmp_path_factory.mktemp("fresh")
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    assert not (folder / "build").exists()
    print(f"copied {len(listed)} files to {folder}")
    return folder


@pytest.mark.parametrize("target", ILFD_TARGETS)
def test_target_builds_the_extraction_first(fresh_tree, target):
    print(f"make -n {target} in the fresh copy")
    done = subprocess.run(["make", "-n", target, "BENCH=vco"], cwd=fresh_tree, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    extraction = [index for index, line in enumerate(lines) if EXTRACTION in line]
    assert extraction, f"make {target} on a fresh clone does not build the ILFD's extraction"
    simulations = [index for index, line in enumerate(lines) if line.lstrip("@ ").startswith(("signoff sim",
                                                                                              "signoff run"))
                   or "signoff sim " in line or "signoff run " in line]
    assert simulations, f"make {target} runs no bench"
    assert extraction[0] < simulations[0], f"make {target} runs a bench before the extraction is built"
