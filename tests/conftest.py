import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def compiled_model(tmp_path_factory):
    """The Verilog-A model compiled by OpenVAF into a fresh folder."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path_factory.mktemp("osdi") / "cuarta.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/cuarta.va"), "-o", str(osdi)], check=True, capture_output=True)
    return osdi
