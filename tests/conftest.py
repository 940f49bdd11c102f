import shutil
import subprocess
from pathlib import Path

import pytest

from usableshift import generate, lef_build

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """The folder of the cells' netlists as signoff extracts them, from a copy of the project's inputs."""
    copy = tmp_path_factory.mktemp("extracted") / "project"
    for folder in ("signoff", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    assert generate.main(["--out", str(copy / "build/gds")]) == 0
    assert lef_build.main(["--gds", str(copy / "build/gds"), "--out", str(copy / "build/lef"),
                           "--netlists", str(copy / "cells")]) == 0
    done = subprocess.run(["signoff", "extract", "signoff/central.toml"], cwd=copy, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "build/extracted"
