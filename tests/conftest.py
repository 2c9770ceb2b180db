import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sine_raw(tmp_path_factory):
    """Binary and ASCII raw files of a 1 V, 13.56 MHz sine across 1 kOhm, made by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("sine")
    shutil.copy(CASES / "sine.sp", folder)
    subprocess.run(["ngspice", "-b", "sine.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "sine.raw", folder / "sine_ascii.raw"
